.. ---------------------------------------------------------------------------
.. cpu_budgets.rst : attempts on the CPU budgets of the benches
.. ---------------------------------------------------------------------------

==============================
CPU budgets of the benches
==============================

1. Finding
==========

The lane bench may take 18 CPU minutes a corner, of which 9 for the
transistor lane, the blocks bench 12 minutes, the core bench 4 minutes for
its nominal run and the vco bench 6 minutes, counted as the kernel's CPU
time of every ngspice process and the model's process time. Two clean-clone
runs gave the figures below, that of 7cfbc66 first and that of 33275a6
second. The two differ only in the length of vtoi's level shift, which moved
no offset by more than 0.08 ps. Only the transistor lane met its budget in
both, and the vco and blocks benches in the first.

.. list-table::
   :header-rows: 1

   * - Bench (CPU s)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Budget
   * - Lane, whole bench
     - 1192, 1479
     - 1190, 1368
     - 1259, 1444
     - 1336, 1507
     - 1080
   * - Lane, transistor lane
     - 329, 508
     - 297, 334
     - 373, 417
     - 388, 437
     - 540
   * - Lane, model fit
     - 683, 800
     - 738, 892
     - 714, 868
     - 764, 895
     -
   * - Blocks
     - 638, 763
     - 694, 849
     - 647, 812
     - 683, 804
     - 720
   * - Core, nominal run
     - 225, 261
     - 257, 296
     - 253, 306
     - 283, 314
     - 240
   * - vco
     - 328, 390
     - 340, 385
     - 328, 347
     - 303, 277
     - 360

2. Analysis
===========

The lane bench fits the model at its corner before it runs the transistors.
At slow_cold the fit ran two lock runs of the core deck (53 and 55 s), two
sweep points (61 and 66 s), the slide run that finds the flop's window
(139 s), eight VCO band runs of 28 to 35 s and the front-end, channel and
vtoi decks (about 45 s), besides 47 s of electrothermal fixed points, a 74 s
pre-run and 50 s of model runs (signoff sim of the lane at slow_cold,
analysis times on a lightly loaded machine). The fit alone is close to two
thirds of the budget, and no block run in it can go without the model losing
a parameter that the logic's training needs.

Every core and band run spends about 80 % of its time loading the matrix,
that is, in the npn13G2 and PSP models, so KLU and Sparse 1.3 run a slow_cold
lock run in 55 and 59 CPU s. The time step is set by the sources' breakpoints
and the 2.5 ps step limit, not by the truncation error.

The counts move with the machine. The same slow_cold lock run took 55 and
45 CPU s an hour apart at the same load, a shortened core deck took 13.6 CPU s
alone and 16.8 s as one of 24 copies, and the two clean-clone runs above
differ by 10 to 25 % on nearly the same circuits. A budget held by a margin
of less than about a quarter can't be shown from one run here.

The extracted pd_core costs more than its schematic. A lock run of the core
deck at typical took 3417 time points and about 13,600 iterations in both,
but 57 s of matrix load on the extracted core against 30 s on the schematic
(``signoff sim`` of the core bench at typical, schematic of 13890c4 and
extracted layout of 1e3b500). Magic writes one sg13_lv_nmos for each gate
finger and one rppd for each drawn unit, so the core holds 80 PSP devices
where the schematic's m and ng factors gave 14, and 76 rppd where it gave
46, beside 1232 coupling capacitors. The nominal core run took 387 CPU s
against 223 s.

3. Attempts
===========

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result
   * - 1
     - The core deck carries 1 Tohm shunts from every node (option rshunt),
       so KLU finds the operating point at slow_cold instead of failing and
       repeating the run on Sparse 1.3
     - core bench at slow_cold, no samples, and one lock run compared with
       its Sparse 1.3 run
     - 276 to 235 CPU s with the same 0.91 ps offset, waveforms within 1 uV.
       The lane's fit at slow_cold runs its five core runs once each
   * - 2
     - The band runs of the vco bench, which the lane's fit repeats, are
       counted by the kernel's CPU time instead of ngspice's analysis time,
       which is elapsed time in this build
     - vco bench at typical, and the clean-clone run of 7cfbc66
     - 284.5 CPU s at typical on a lightly loaded machine, 303 to 340 s in
       the clean-clone run against 366 to 407 s before. The lane bench still
       took 1190 to 1336 s, and the vco bench 277 to 390 s in the next
       clean-clone run
   * - 3
     - reltol 2e-3 and trtol 15, and the step limit raised from 2.5 ps to 4
       and 6 ps, on one slow_cold lock run
     - lock run 1 of the core bench at slow_cold, KLU with shunts
     - The tolerances saved 7 % (45 to 42 s) with the same 3417 time points.
       The 4 and 6 ps limits saved 15 and 22 % but moved the mean ctrl
       current from 0.329 to 0.248 and 0.128 uA, which moves the lock.
       Neither was adopted
   * - 4
     - The lane's fit with one sweep point (+12 ps) beside the lock runs,
       analysed from the slow_cold fit's four runs
     - lane bench at slow_cold, training runs
     - The slope from the lock runs and one side is 5.21 or 6.27 against
       5.73 x 10^-7 A/ps from both sides, 9 % apart, for a saving of about
       60 s (5 %). Not adopted
   * - 5
     - The blocks bench runs its core and VCO fits beside its front-end runs,
       and its model runs four at a time. This changes no CPU count, only how
       long a blocks bench takes when it runs alone, as under a planted fault
     - clean-clone run of 8dc2236
     - The planted faults took 791 s against 930 s in the run before. The
       sign-off took 2536 s for its benches and 3387 s in all, because the
       new mismatch row added ten core runs and the front-end and VCO runs
       grew. In that run the VCO tables counted their seed runs as the
       change of the process's ngspice total, which also took in the core
       runs made beside them, so the lane's fit read 900 to 1117 CPU s. Each
       seed run now counts the runs of its own thread
   * - 6
     - The core and VCO runs that the core, vco, lane and blocks benches of
       one corner make alike (operating seed, lock runs, slide run, the
       +12 and -12 ps sweep points and the band tables) are made once in a
       sign-off run and read by the others (``bench/runcache.py``). A run
       is keyed by its deck with the paths taken out, the text of every
       subcircuit it reaches, the header and seed files, its values and the
       benches' sources. Each bench still counts the CPU of every run it
       uses, wherever it was made, and prints the reused part as
       reused_cpu_s
     - ``signoff sim`` of core, vco, lane and blocks at typical, and the
       clean-clone run of 0fb4f0e
     - At typical the lane read 616 CPU s of its runs and the blocks bench
       460 s, with every figure as before (offset 0.33 ps, jitter tolerance
       1.34392 UIpp, eye 131.036 mV). The clean-clone run of 0fb4f0e
       took 2971 s, 2073 s of benches and 837 s of planted faults, and
       that of a9b59d7, whose fault runs also read the band tables of the
       run (their DC decks now leave the filter off), 2894 s, with 2205 s
       and 609 s. Every bench still misses its budget, because each counts
       the shared runs

Earlier, the core runs were shortened to 82 and 191 bits with a 2.5 ps step
(design failures, section 4.4). The lane, blocks, core, vco and deser budgets
missed in the clean-clone run of a9b59d7 as well. CI took 48 minutes in that
run, above the 45 minutes it is held to, with the ten core runs of the
mismatch row at slow_hot and fast_cold added.

The clean-clone run of 5920725 is the first with pd_core extracted and with
the drawn core's own configuration, whose four core runs and two planted
faults run beside the lane's sign-off. It took 62 minutes: 2742 s of the
lane's benches and 958 s of its faults, and 1018 s and 560 s in the drawn
core's run. The budgets stay in ``signoff/pending`` with the figures of that
run.

4. Deser bench
==============

The deser bench may take 4 CPU minutes a corner. In the clean-clone run of
5920725 it took 231, 192, 191 and 257 CPU s at typical, slow_hot, slow_cold
and fast_cold, in one deck that ran the words at 2 GHz and then the count at
3.2 GHz. Device evaluation of its 1600 or so sg13_lv transistors took 286
of the 322 s of transient at typical (elapsed time in that run's log). The count
section held 1007 of the 2289 time points, and every data flop was evaluated
there although only the divider branch is counted. The operating point took
733 iterations on the whole deck, most of them in gmin stepping.

The time points are set by the switching around each falling clock edge,
where the data changes and the 72 shift flops and the tree switch, and not
by the tolerances. Two hand runs of the first 10 ns of the attempt 1 deck at
typical showed this. vntol 10 uV with abstol 1 nA cut the iterations from
3090 to 3019, and reltol 3e-3 cut the time points from 704 to 682, so
neither was taken further.

The attempts below were run with ``signoff sim signoff/remcdr.toml deser
--corner CORNER -j 1`` while other runs shared the machine. The same bench
before the attempts took 269.7 CPU s at typical in those conditions, against
231 s in CI, so the table also gives the iteration counts, which do not
depend on the load. Every printed figure (bit errors, bits compared,
latency, lead-in errors, energy, rx_data change window, count result) was
compared with the clean-clone run of 5920725 at the same corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result
   * - 1
     - The operating point of the bias and the nine converters alone, found
       by gmin stepping in about 1 s, is given to the whole deck as a
       .nodeset
     - typical
     - 10687 to 9964 iterations, with the transient unchanged at 9954
       iterations and 2289 time points, and 269.7 to 226.6 CPU s. The
       operating point agrees within 10 uV and every figure is unchanged.
       Kept
   * - 2
     - The words deck ends at the switch to the count clock. The count runs
       in a deck of its own, with the data held and deser_1to8 less its 136
       data flops (deser_count), whose clock inputs hang on ckf and ckb and
       not on the divider branch. That deck repeats the 2 GHz cycles before
       the switch
     - the four corners
     - 147.6, 179.6, 141.5 and 186.8 CPU s. The words deck took 5659, 5557,
       5339 and 6950 iterations against 10687, 8647, 9041 and 12442 for the
       whole deck in CI, and the count deck 7900 to 10554 iterations at
       about 3 ms each. Every figure equals that of CI at each corner, with
       16 ck2g cycles in the counted div_clk period. At typical the count
       deck's div_clk edges lie within 7.3 ps, and its ck2g edges within
       2.8 ps, of those of the whole deck. Kept
   * - 3
     - The count deck takes 10 cycles at 2 GHz before the switch instead of
       all the words' cycles, and the operating point seed of attempt 1
     - the four corners
     - 149.7, 178.3, 131.6 and 184.7 CPU s. The count deck took 5115,
       5152, 4708 and 5717 iterations and 17.0, 19.5, 11.1 and 20.2 s of
       analysis against 26.0, 27.8, 19.0 and 33.7 s in attempt 2, with its
       operating point found without gmin stepping. The words deck moved by
       up to 14 s between the two runs with the same iterations, which hides
       the saving in the totals. Every figure equals that of CI at each
       corner. Kept

With the three attempts the bench takes about 60 % of the heavy iterations
that it took in CI and misses no figure. Its largest count, 184.7 CPU s at
fast_cold, is 23 % under the budget, close to the 20 to 30 % by which
counts move between runs here, so only a clean-clone run can show that the
budget holds in CI.

The clean-clone run of f95658e, the first with the three attempts, counted
126.9, 148.6, 115.6 and 155.8 CPU s at typical, slow_hot, slow_cold and
fast_cold, so the deser bench meets its budget by 35 % or more.

5. Run of f95658e
=================

The clean-clone run of f95658e adds sig_det on the CTLE output, its
threshold run in the lane's fit and the logic's stock flow. The lane bench
counted 2003, 1813 and 1955 CPU s at slow_hot, slow_cold and fast_cold (its
typical run stopped on a model eye, design failure 7.11), the core bench's
nominal run 280 to 469 s, the vco bench 323 to 422 s and the blocks bench
970 to 1559 s. CI took 62 minutes. The flow bench stopped at once in that
run (design failure 9.21), and alone it takes about 22 minutes and 40 CPU
minutes on two threads, beside the lane's benches.

6. Runs of edd66ff and c19c383
==============================

The clean-clone run of edd66ff stopped after 87 minutes with SIGNOFF FAIL,
because the lane bench at slow_hot and the core bench's nominal run at
slow_hot ran past their time-outs of 45 and 20 minutes while both
sign-offs started their lane and core runs at once (design failure 7.12).
Its flow began 45 minutes into the lane's sign-off and took 26 minutes on
two threads beside idle cores.

The clean-clone run of c19c383, with the time-outs at about twice the
longest wall time seen and the flow on six threads, ended SIGNOFF PASS for
both configurations and took 4125 s (69 minutes). The lane's sign-off took
3240 s of benches and 848 s of planted faults, and the drawn core's 892 s of
core runs and 528 s of faults. The lane benches took 30 to 37 minutes of
wall time, the slow_hot core run 15 and the flow 824 s (2400 CPU s). CPU
counts of that run against the budgets:

.. list-table::
   :header-rows: 1

   * - Bench (budget, CPU s)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - lane, whole bench (1080)
     - 1479
     - 1879
     - 1672
     - 1837
   * - lane, transistor lane (540)
     - 451
     - 414
     - 496
     - 577
   * - core, nominal run (240)
     - 269
     - 434
     - 315
     - 337
   * - vco (360)
     - 268
     - 381
     - 355
     - 323
   * - blocks (720)
     - 943
     - 1554
     - 1147
     - 1128
   * - deser (240)
     - 154
     - 181
     - 148
     - 184

The vco bench met its budget at three corners and the transistor lane at
three; the rows stay in ``signoff/pending`` until every corner meets them.

7. Runs of 5f0de4f and ca5946a
==============================

The clean-clone runs of 5f0de4f and ca5946a, whose circuits, benches, logic
and model are those of c19c383, ended SIGNOFF PASS for both configurations
and took 2205 and 2022 s (37 and 34 minutes). Their counts lie 37 to 58 %
under those of the same bench and corner in the run of c19c383, and those
of the second 0 to 25 % under the first's, so the counts move with the
machine far more than the 20 to 30 % seen between earlier runs. CPU counts
of the two runs against the budgets, that of 5f0de4f first:

.. list-table::
   :header-rows: 1

   * - Bench (budget, CPU s)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - lane, whole bench (1080)
     - 860, 806
     - 1071, 957
     - 971, 909
     - 1026, 959
   * - lane, transistor lane (540)
     - 242, 235
     - 198, 197
     - 267, 266
     - 290, 280
   * - core, nominal run, lane's sign-off (240)
     - 171, 163
     - 266, 232
     - 196, 187
     - 210, 198
   * - core, nominal run, drawn core's sign-off (240)
     - 165, 155
     - 253, 231
     - 200, 186
     - 216, 192
   * - vco (360)
     - 167, 146
     - 232, 205
     - 221, 191
     - 200, 173
   * - blocks (720)
     - 515, 467
     - 845, 773
     - 624, 580
     - 605, 570
   * - deser (240)
     - 87, 65
     - 99, 89
     - 75, 66
     - 93, 90

The lane bench, the transistor lane, the vco bench, the deser bench and the
CI wall time met their budgets at every corner in both runs, the lane bench
by 9 s at slow_hot in the first, so their rows left ``signoff/pending``. The
blocks bench missed at slow_hot in both. The nominal core run missed at
slow_hot in the first and met by 8 and 9 s in the second, less than the 34
and 22 s by which it moved between the two, so its row stays.
