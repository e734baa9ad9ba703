# remcdr

remcdr is a receiver lane for accelerator chips on IHP SG13G2: one 16 Gb/s NRZ
lane from the pad to a parallel word. The fast path is npn13G2 current-mode
logic at 2.5 V. A full-rate Hogge phase detector, built from symmetrical
Gilbert-cell XORs as in Section 2 of "Exclusive OR/NOR IC for 40-Gbit/s Clock
Recovery Circuit", retimes the data on one 16 GHz clock. A CML 1:8
demultiplexer, CML-to-CMOS converters and a TSPC deserialiser on sg13_lv CMOS
at 1.2 V bring the data down to 64 bits at 250 MHz.

```
 bench driver --[100 nF]--[long channel]--+ rx_pad - rx_term - ctle - ctle -+- lim_buf -+
 800 mVppd, 50 ohm, 15 ps                                                   |           |
                                                                  sig_det --+--> sd      v
                                       +------------ pd_core -----------------+     data
  vco_core --> clk_buf --ck----------> | flop, half latch, delay_rep, 2 sxor  |
   ^  band[2:0]  |                     +---+----------------+-----------------+
   |             |                         | Q              | prop, ref
  ctrl <-- loop_filter <-- vtoi <----------+----------------+ pd_en, acq_up, acq_dn
   |             +--ckd-----> demux_1to8 (/2 chain) <-- q_buf
   |                               | 8 x 2 Gb/s CML, 2 GHz
   |                          cml2cmos x9 --> deser_1to8 (TSPC) --> rx_data[63:0], rx_clk, div_clk
   |                                                                      |
   +------------------ remcdr_ctrl (band, boost, pump, lock) <------------+--> word[127:0]
```

The lane bench runs the transistor lane with its 16 GHz clock from a bench
source through clk_buf, placed at the core bench's lock point, while vco_core
is judged on its own bench. The control logic closes its loops around a
real-number SystemVerilog model of the lane (``model/``) that is fitted from
block runs at each corner.

## 1. Results

The table lists the figures at the four corners. The detector core pd_core
is drawn in Magic and extracted (capacitance only), and every lane and core
run simulates that extracted netlist, while the other blocks are schematics
with estimated wire loads. The last column names the bench and what it
simulates: the extracted core (with the other blocks as schematics), the
schematics alone, or the model fitted to block runs at the corner.

| Figure | typical | slow_hot | slow_cold | fast_cold | Limit | Bench, netlist |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 | 0 | 0 | lane, extracted core |
| Bits compared after the lead-in | 152 | 152 | 152 | 152 | 127 min | lane, extracted core |
| CTLE eye height (mVppd) | 130 | 121 | 134 | 130 | 60 min (slow), 90 stretch (typical) | lane, extracted core |
| CTLE eye width (UI) | 0.84 | 0.78 | 0.78 | 0.84 | 0.45 min (slow) | lane, extracted core |
| Model against transistors, eye height and width (%) | 3.6, 0.0 | 3.0, 4.0 | 4.5, 4.0 | 5.3, 1.9 | 20 max | lane, extracted core |
| Band and boost code from the logic on the model | 3, 4 | 7, 4 | 6, 4 | 0, 4 |  | lane, extracted core |
| Lane energy (pJ/bit) | 19.36 | 16.78 | 16.09 | 22.68 | 50 max (typical, summed) | lane, extracted core |
| Transistor lane and whole bench CPU (s) | 451, 1479 | 414, 1879 | 496, 1672 | 577, 1837 | 540, 1080 | lane, extracted core |
| Static phase offset, lock less window centre (ps) | 0.09 | 1.36 | -0.05 | -1.22 | 5 | core, extracted core |
| The same, 5 mismatch samples (ps) | 2.17, -3.21, -2.12, -0.59, 0.04 | 2.39, -3.82, -0.28, 1.84, 0.79 |  | 1.67, -3.42, -3.27, -1.74, -0.99 | 5 | core, extracted core |
| XOR A less B delay, prop and ref (ps) | 0.032, 0.053 | 0.101, -0.083 | -0.012, -0.006 | -0.002, 0.058 |  | core, extracted core |
| pd_core DRC errors, LVS, area (um2) | 0, match, 35513 |  |  |  | 0, match | pd_core configuration |
| VCO band margin (%) | 5.99 | 4.31 | 8.16 | 8.23 | 3 min | vco, schematic |
| VCO energy (pJ/bit) | 1.134 | 0.996 | 0.951 | 1.287 |  | vco, schematic |
| Smallest band overlap, top band top (GHz) | 1.116, 20.7 | 1.100, 16.7 | 1.117, 18.2 | 1.134, 25.3 | 1.07 (plan) | vco, schematic |
| ctrl current, pd_en low and locked (nA) | 0.001, 58 | 0.044, 46 | 0.001, 33 | 0.001, 51 | 50, 360 (plan) | vco, schematic |
| Deserialiser errors, bits | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 0, 128 min | deser, schematic |
| Deserialiser energy (pJ/bit) | 0.505 | 0.451 | 0.449 | 0.581 |  | deser, schematic |
| rx_data change after rx_clk falls (ps) | 50 to 117 | 73 to 164 | 69 to 159 | 34 to 84 |  | deser, schematic |
| Lock time, long and short channel (us) | 18.7, 18.7 | 20.8, 20.8 | 24.0, 24.0 | 21.2, 21.2 | 40 max | blocks, model |
| Jitter tolerance at 8 MHz (UIpp) | 1.43 | 1.17 | 1.81 | 2.29 | 0.5 min | blocks, model |
| Model K_PD against the core sweep (%) | 3.6 | 0.0 | 3.2 | 9.2 | 20 | blocks, model |
| Loop natural frequency (MHz), damping, phase margin (degrees) | 9.10, 1.51, 68.8 | 7.02, 1.85, 67.8 | 10.43, 1.86, 64.4 | 12.97, 1.43, 65.8 |  | blocks, model |
| Core, vco, deser and blocks bench CPU (s) | 269, 268, 154, 943 | 434, 381, 181, 1554 | 315, 355, 148, 1147 | 337, 323, 184, 1128 | 240, 360, 240, 720 | all |
| Logic bench failures, cases, unknown outputs | 0, 12, 0 |  |  |  | 0, 6 min, 0 | logic, RTL and model |
| sig_det assert and deassert (mVppd) | 58.8, 43.0 | 58.1, 41.3 | 58.7, 41.0 | 59.9, 45.1 |  | sig_det, schematic |
| sig_det noise and swing margins (mVppd), sd held | 22.2, 80.1, 1 | 26.1, 72.0, 1 | 23.2, 79.2, 1 | 17.9, 86.4, 1 | 0 min, 0 min, 1 | lane, extracted core |
| Logic flow: clock period (ns), derate (%), corners timed | 4, 5, 2 |  |  |  | 4 max, 5 min, 2 min | flow, routed logic |
| Logic flow: setup and hold slack (ns), route violations | 0.139, 0.051, 0 |  |  |  | 0 min, 0 min, 0 max | flow, routed logic |

The energy summed over lane, vco and deser benches at typical is
21.0 pJ/bit against 50. The jitter tolerance assumes 0.3 ps rms of driver
jitter, 0.4 ps rms from the VCO and 0.5 mV rms of input noise, with the
detector's offset at +5 and -5 ps (the worse is printed). It is an estimate
from the model, and the lane runs prove no error rate beyond the 152 bits
that each compares. The lane's 16 GHz clock is a bench source through
clk_buf.

These figures come from one run of `.ci/run` in a clean clone of commit
c19c383 on 8 cores, which took 69 minutes and ended SIGNOFF PASS for both
configurations. The drawn core's configuration found no DRC violation, an
LVS match and its offset row met at every corner on the extracted core, and
caught both of its planted faults (fault_layout by LVS, fault_circuit_core
by the static phase offset). The lane's configuration passed all 33 of
its rows, each at the corners it names, and caught its two planted faults (fault_logic by the
logic bench, fault_circuit_model by the jitter tolerance, 0.185 to
0.244 UIpp against 0.5). Later commits change only the documents and the
rows of `signoff/pending`.

The CPU counts are the kernel's CPU time of each ngspice process and the
model's process time. The core, vco, lane and blocks benches of a corner share
the core and VCO runs that they would repeat, which are made once in a
sign-off run, and each bench still counts the CPU of every run it uses. The
lane, core and blocks benches miss their budgets at every corner in this run,
the vco bench and the transistor lane at one, the deser bench meets its own,
and CI took 69 minutes against about 45. The counts move with the machine: the
clean-clone runs of 5f0de4f and ca5946a, on the same circuits and benches,
counted 37 to 58 % less at every bench and corner and took 37 and 34 minutes,
and there only the blocks bench missed, at slow_hot in both, and the core
bench's nominal run, at slow_hot in the first (doc/records/cpu_budgets.rst).
The extracted core holds one device for each gate finger and resistor unit,
and its nominal core run took 387 CPU s against 223 s on the schematic in two
`signoff sim` runs at typical.

The datasheet, doc/datasheet.rst, holds the rest. Figures not met yet, and
parts not built yet, are listed in `signoff/pending`, which CI prints.

## 2. Use

Two commands set up the machine and run the whole check:

```
make setup
make check
```

`make check` builds the cells, channels and the layout of pd_core, runs the
unit tests, the DC level, CTLE compression and resistor checks and the two
sign-off runs, and then prints the loss and jitter budget at the four
corners from the sign-off's blocks runs. The lane's sign-off runs the
transistor lane, core, VCO, deserialiser and signal detector benches at the
four corners, the model and logic at every corner, the logic bench and the
logic's stock OpenROAD flow. The drawn core's runs DRC, LVS, extraction and
the core bench on the extracted core.

Other targets run single parts. `make lane` runs the lane bench at the
typical corner (`signoff sim signoff/remcdr.toml lane --corner typical`),
`make lane-full` the whole chain with the deserialiser at typical, `make logic`
the logic bench, `make rtl` the synthesis check of the logic, `make model` the
model's lint, `make layout` the GDS of pd_core, `make layout-png` its plot, `make flow`
the logic through the stock OpenROAD flow, `make budget CORNER=...` the loss
and jitter budget from a blocks bench run, `make power` the power of every
block at the four corners, `make plots PLOT_RUN=... PLOT_RUN_NAME=...` the
eye and training plots from a lane run, `make deser-words` the capture of
deserialiser words for the logic bench,
`make divider-start` the divider start-up from a ramped clock,
`make ctrl-ripple` the ripple on ctrl in lock at slow_hot and fast_cold,
and `make crossed` the shortest bench of each block at the crossed corners.

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, xschem, Magic, KLayout, Verilator, Icarus, Yosys and
the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failing item on the pending list.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| netlist/ | hand-written SPICE levels above the leaves |
| layout/ | Magic Tcl scripts of pd_core and its leaves, the kit device cells they place, and the layout plot |
| channel/ | RLGC channel models and the loss plot |
| bench/ | the lane, core, vco, deser, sig_det, blocks and logic benches, the model fit and their measurement code |
| flow/ | the logic's configuration, constraints and run script for the stock OpenROAD flow, and the flow bench |
| budget/ | the loss and jitter budget script |
| rtl/ | the control logic remcdr_ctrl in SystemVerilog |
| model/ | the real-number SystemVerilog model of the lane |
| check/ | the DC level, CTLE compression and resistor checks, divider start-up and crossed corners |
| signoff/ | the sign-off configurations of the lane and of the drawn core, locked limits and pending list |
| tests/ | unit tests, logic testbenches and planted faults, with test inputs in tests/cases/ |
| doc/ | datasheet, design review table, design failures, records of attempts, plots and their scripts |
