# remcdr

remcdr is a receiver lane for accelerator chips on IHP SG13G2: one 16 Gb/s NRZ
lane from the pad to a parallel word. The fast path is npn13G2 current-mode
logic at 2.5 V. A full-rate Hogge phase detector, built from symmetrical
Gilbert-cell XORs as in Section 2 of "Exclusive OR/NOR IC for 40-Gbit/s Clock
Recovery Circuit", retimes the data on one 16 GHz clock. A CML 1:8
demultiplexer, CML-to-CMOS converters and a TSPC deserialiser on sg13_lv CMOS
at 1.2 V bring the data down to 64 bits at 250 MHz.

```
 bench driver --[100 nF]--[long channel]--+ rx_pad - rx_term - ctle - ctle - lim_buf -+
 800 mVppd, 50 ohm, 15 ps                                                             |
                                                                                      v
                                       +------------ pd_core -----------------+     data
     bench 16 GHz --> clk_buf --ck---> | flop, half latch, delay_rep, 2 sxor  |
                         |             +---+----------------+-----------------+
                         |                 | Q              | prop, ref
                         |               q_buf            vtoi --> loop_filter --> ctrl
                         +--ckd-----> demux_1to8 (/2 chain)
                                           | 8 x 2 Gb/s CML, 2 GHz
                                       cml2cmos x9 --> deser_1to8 (TSPC) --> rx_data[63:0], rx_clk, div_clk
```

## 1. Results

The table lists the figures of the lane on transistors. Each figure names the
run that made it. Every block is a schematic with estimated wire loads (no
block is drawn yet), so no figure comes from an extracted layout.

| Figure | typical | slow_hot | slow_cold | fast_cold | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 (rerun) | 0 (rerun) | 0 | lane bench |
| Bits compared after the lead-in | 152 | 152 | 152 (rerun) | 152 (rerun) | 127 min | lane bench |
| CTLE eye height (mVppd) | 463 | 477 | 491 (rerun) | 482 (rerun) | 60 min (slow) | lane bench |
| CTLE eye width (UI) | 0.84 | 0.84 | 0.83 (rerun) | 0.84 (rerun) | 0.45 min (slow) | lane bench |
| Lane energy (pJ/bit) | 28.9 | 24.9 | no value | no value | 50 max (typical, with vco and deser) | lane bench |
| Boost code chosen | 4 | 4 | 4 | 5 |  | lane bench |
| Average prop - ref (ps) | 0.39 | -0.25 | no value | no value |  | lane bench |
| Mean differential at rx_pad (mV) | 2.2 | 1.8 | no value | no value |  | lane bench |
| Static phase offset (ps) | 0.59 | 0.77 | 1.37 | 0.81 | 5 | core bench |
| Static phase offset, 5 mismatch samples (ps) | 0.09 to 0.42 | | | | 5 | core bench, typical |

The lane and core figures come from `signoff run signoff/remcdr.toml` in a
clean clone of this release (schematic). In that run the slow_cold and
fast_cold lanes stopped at the bench's former 40-minute time-out, so they gave
no value there (the time-out is now 90 minutes). Their two lane decks were then
rerun by hand with ngspice and evaluated by the lane script, marked (rerun). The lane compares the bits at the
2 Gb/s CMOS outputs after a 16-bit lead-in, with one latency and no branch
rotation. Until the logic and the model exist, the boost code is the one that
makes channel plus CTLE flattest to 8 GHz in AC runs at the corner, not the
code that the logic finds. The lane deck runs npn13G2 without self-heating
(doc/datasheet.rst, section 5).

The datasheet, doc/datasheet.rst, holds the rest. Figures not met yet, and
parts not built yet, are listed in `signoff/pending`, which CI prints. The last full
CI run took 46 minutes on 8 cores, most of it the four corner lanes, which run
side by side at about 40 CPU minutes each.

## 2. Use

Two commands set up the machine and run the whole check (build, unit tests,
DC level check and sign-off, whose lane bench runs the transistor lane at the
typical corner and the other corners):

```
make setup
make check
```

`make lane` runs only the lane bench at the typical corner
(`signoff sim signoff/remcdr.toml lane --corner typical`).

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a
run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has every failing item on the pending list.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| netlist/ | hand-written SPICE levels above the leaves |
| channel/ | RLGC channel models and the loss plot |
| bench/ | the lane and core benches and their measurement code |
| check/ | the DC level check of device voltages |
| signoff/ | the sign-off configuration, locked limits and pending list |
| tests/ | unit tests, with test inputs in tests/cases/ |
| doc/ | datasheet, design review table, design failures, plots |
