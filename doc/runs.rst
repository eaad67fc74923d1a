Runs outside CI
===============

These runs take too long for CI or serve the design before a row exists. Each is a make target, and its
result is recorded here, failures too. Every figure below comes from the schematic with the kit's corner models.

Off current of single devices
-----------------------------

``make offcurrent`` (``scripts/offcurrent.py``) sweeps single sg13_lv devices at ff, 85 C and
\|VDS\| = 1.32 V with VGS = 0. It came before the cell was sized.

.. list-table::
   :header-rows: 1

   * - L (um)
     - W (um)
     - NMOS (nA)
     - PMOS (nA)
   * - 0.13
     - 0.15
     - 0.526
     - 0.707
   * - 0.13
     - 0.6
     - 1.051
     - 2.858
   * - 0.18
     - 0.15
     - 1.194
     - 0.498
   * - 0.25
     - 0.15
     - 2.561
     - 0.311
   * - 0.5
     - 0.15
     - 5.542
     - 0.121
   * - 1.0
     - 0.15
     - 5.993
     - 0.056

The models leak far less than the process specification's limit of 1 nA/um. The NMOS leaks more as L grows,
because its threshold falls, while the PMOS leaks less. The cell therefore keeps its NMOS devices at
L = 0.13 um and draws its four PMOS devices at L = 0.18 um. Its four leaking devices (a pull-up, a pull-down
and both access devices on the side that stores 0) add up to about 2.4 nA, 0.62 uA for 256 cells, against
0.646 uA measured by the standby bench.

Bit-cell margins
----------------

``make margins`` runs the butterfly, write-trip and N-curve benches at every corner (50 mismatch samples for the
N-curves).

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
     - Write trip (mV)
     - Read mu/sigma, 0.9 V
     - Write mu/sigma, 0.9 V
     - Read mu/sigma, 0.8 V
     - Write mu/sigma, 0.8 V
   * - tt
     - 182.0
     - 589.8
     - 11.27
     - 9.17
     - 8.75
     - 7.01
   * - ss
     - 188.6
     - 648.3
     - 9.90
     - 7.48
     - 7.25
     - 5.43
   * - ff
     - 156.7
     - 528.3
     - 11.05
     - 11.56
     - 9.63
     - 9.29
   * - sf
     - 171.3
     - 588.3
     - 11.02
     - 9.46
     - 8.38
     - 7.44
   * - fs
     - 187.5
     - 553.3
     - 11.82
     - 9.54
     - 9.56
     - 7.22

No sample gave a critical current at or below zero. The weakest figure is the write mu/sigma at ss, 0.8 V
(5.43, against the stretch row's 5.0).

``make margins-ncurve300`` repeats the N-curves with 300 samples at sf and fs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read, 0.9 V
     - Write, 0.9 V
     - Read, 0.8 V
     - Write, 0.8 V
   * - sf
     - 10.95
     - 8.98
     - 8.17
     - 7.03
   * - fs
     - 11.94
     - 9.23
     - 9.43
     - 6.99

Every figure is above the design target of 6.6.

``make margins-r3`` runs the butterfly bench at sf with WLB at 0 and at VDD. The read SNM is 171.3 mV with the
PMOS access on (WLB = 0) and 207.5 mV with it off, so the cell benches measure the 8T cell and not a 6T one.

``make margins-crossings`` runs the butterfly and write-trip benches and the N-curves at ss and ff, each at 0.9 and
1.32 V and at 0 and 85 C. Every row was met. The read SNM ran from 156.7 mV (ff, 0.9 V, 85 C) to 275.5 mV
(ss, 1.32 V, 0 C), the write trip from 528.3 to 742.8 mV, and the N-curve mu/sigma from 7.48 (write, ss, 0.9 V,
0 C) to 20.05.

Trim step and range
-------------------

``make sense-steps`` finds the offset at each of the 16 codes at every corner, without mismatch, to 0.16 mV,
on the extracted sa and trim with the output latch's schematic (``build/sense/trim_steps.md``).

.. list-table:: Trim step and range (extracted sa and trim, schematic doutlat, no mismatch, ``make sense-steps``)
   :header-rows: 1

   * - Corner
     - LSB (mV)
     - Smallest step (mV)
     - Largest step (mV)
     - Carry error 7 to 8 (LSB)
     - Largest gap (mV)
     - Code 15 (mV)
     - Code 0 (mV)
   * - tt, 1.2 V, 25 C
     - 5.34
     - 4.22
     - 6.41
     - -0.06
     - 6.41
     - -38.0
     - +42.1
   * - ss, 0.9 V, 0 C
     - 5.94
     - 4.06
     - 8.44
     - -0.16
     - 8.44
     - -34.9
     - +54.1
   * - ff, 1.32 V, 85 C
     - 4.79
     - 3.91
     - 5.62
     - -0.05
     - 5.62
     - -33.8
     - +38.0
   * - sf, 0.9 V, 85 C
     - 4.24
     - 3.28
     - 5.16
     - -0.12
     - 5.16
     - -28.8
     - +34.8
   * - fs, 0.9 V, 0 C
     - 5.04
     - 3.75
     - 6.41
     - -0.10
     - 6.41
     - -33.4
     - +42.3

The LSB spreads 1.40 times over the corners (budget 1.6), the carry error is at most 0.16 LSB (ss), and the
range reaches at least -28.8 and +34.8 mV (sf; budget +/-27 mV). The largest gap misses its budget of 8 mV at
ss, 0.9 V, 0 C: the steps from code 0 to 1 (8.44 mV) and from 2 to 3 (8.13 mV) are the first-stage kicks far
from the middle, where the offset is +54 to +31 mV. A die needs those codes only with a raw offset above about
+30 mV, five times the raw sigma; within +/-20 mV of the middle every step at ss is 7.19 mV or less. The gaps
grew with the KICK driver of two 2 um fingers, which the kick's order at the tail's turn-on needs at ss
(``doc/failures.rst``). The schematic trim before the drawing gave at most 5.94 mV (ss) and a spread of 1.19.

Periphery at the crossings
--------------------------

``make periphery-crossings`` runs the timing bench (timing and one row driver), the bitline-load bench of the
sense amplifier and the trim bench (4 mismatch samples) at ss and ff, each at 0.9 and 1.32 V and at 0 and 85 C.
Every row was met at all eight crossings:

- decode delay 1.03 ns (ff, 1.32 V, 0 C) to 3.11 ns (ss, 0.9 V, 85 C), against at least 1 ns;
- precharge after the word line at least 1.02 ns, precharge after SAE at least 0.63 ns, SAE after the word
  line at least 0.39 ns, the data latch after the word line at least 0.35 ns, all at ff, 1.32 V, 0 C;
- SAE ends at most 7.05 ns after CLK fall (ss, 0.9 V, 85 C), against 9 ns;
- sense amplifier load at most 4.81 fF on a bitline, against 10 fF;
- trimmed offset at most 2.52 mV (ff, 1.32 V, 85 C) on 32 samples, raw offset up to 11.9 mV.

The closest is the decode delay at ff, 1.32 V, 0 C, 3% above its limit. Those figures are of the first
cut's timing block. With the drawn sa and trim extracted and the final timing block, the trim bench at the
same eight crossings (``signoff sim signoff/sram16x16.toml trim --corner ss,ff --at vdd=0.9,1.32 --at
temp=0,85 --samples 4``) gave a trimmed offset of at most 2.98 mV (ss, 1.32 V, 0 C) on 32 samples, raw
offsets up to 10.1 mV and a split ratio of at least 0.956.

After the timing rework, the timing bench (ctrl, timing, one row and one column with its 16 cells, the other
columns and rows as their measured gate loads) gave, on the schematic with the first cut's sense amplifier
(``signoff sim signoff/sram16x16.toml timing --corner ss --at vdd=0.9 --at temp=85`` and the like):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decode delay (ns)
     - Write time (ns)
     - Decision before precharge (ns)
     - SAE end (ns)
     - Split-read SAE end (ns)
   * - ss, 0.9 V, 85 C
     - 3.17
     - 4.44
     - 1.28
     - 7.10
     - 6.37
   * - ff, 1.32 V, 0 C
     - 0.99
     - 1.26
     - 0.37
     - 2.12
     - 1.94

The decode delay at ff, 1.32 V, 0 C is 0.99 ns against the project's line of 1.0 ns, which covers ctrl's
clock-to-output and the predecoder. The chain can't be lengthened without passing the 4.5 ns write time at
ss, 0.9 V, 85 C, so the case is listed in ``signoff/pending``. With the new sense amplifier of the second
attempt (lighter SAE) the rework's other crossings gave decode delays of 1.22 to 3.14 ns, write times of 1.27
to 4.48 ns and decisions 0.68 to 2.06 ns ahead of precharge; those runs used a design that was not kept.

With bitcell, sa and trim extracted and the SAE driver resized (``doc/failures.rst``, Drawn core), the same
bench at the two closest crossings gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decode delay (ns)
     - Write time (ns)
     - Decision before precharge (ns)
     - SAE end (ns)
     - Split-read SAE end (ns)
   * - ss, 0.9 V, 85 C
     - 3.23
     - 4.502
     - 1.95
     - 8.95
     - 6.07
   * - ff, 1.32 V, 0 C
     - 1.006
     - 1.28
     - 0.58
     - 2.64
     - 1.90

The decode delay met the project's 1.0 ns line at ff, 1.32 V, 0 C, but the write time at ss, 0.9 V, 85 C
was 2 ps over its 4.5 ns budget, because the write drivers started after the word line
(``doc/failures.rst``, Write time over budget at ss, 0.9 V, 85 C). With PRE_N enabling the drivers, the
delay chain's second PMOS at 1.0 um and the read's SAE pull-up (MPSA3) at 1.2 um, ``make
periphery-crossings``'s timing bench (``signoff sim signoff/sram16x16.toml timing --corner ss,ff --at
vdd=0.9,1.32 --at temp=0,85``, bitcell, sa and trim extracted) met every row at all eight crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decode delay (ns)
     - Write time (ns)
     - Decision before precharge (ns)
     - SAE end (ns)
     - Split-read SAE end (ns)
   * - ss, 0.9 V, 0 C
     - 2.88
     - 3.90
     - 0.85
     - 8.01
     - 5.39
   * - ss, 0.9 V, 85 C
     - 3.27
     - 4.18
     - 1.94
     - 8.88
     - 6.06
   * - ss, 1.32 V, 0 C
     - 1.32
     - 1.64
     - 0.63
     - 3.39
     - 2.42
   * - ss, 1.32 V, 85 C
     - 1.64
     - 1.97
     - 1.08
     - 4.17
     - 3.00
   * - ff, 0.9 V, 0 C
     - 1.78
     - 2.28
     - 0.74
     - 4.81
     - 3.33
   * - ff, 0.9 V, 85 C
     - 2.08
     - 2.55
     - 1.37
     - 5.54
     - 3.90
   * - ff, 1.32 V, 0 C
     - 1.03
     - 1.24
     - 0.58
     - 2.63
     - 1.90
   * - ff, 1.32 V, 85 C
     - 1.28
     - 1.50
     - 0.94
     - 3.25
     - 2.38

The closest figures are the decode delay at ff, 1.32 V, 0 C (3% above 1.0 ns), SAE's end at ss, 0.9 V, 85 C
(0.12 ns inside 9 ns) and the write time there (0.32 ns inside 4.5 ns). A wider SAE pull-up and driver
ended SAE at 8.53 ns there but slowed the split read's SAE edges and broke trim samples
(``doc/failures.rst``), so they were not kept.

``make block-crossings`` runs the short benches of precharge, wdrv and predec at the same eight crossings
(bit cell extracted, the others schematic): precharge restores a bitline in 0.37 to 1.18 ns (worst at ss,
0.9 V, 0 C) and leaves at most 0.05 mV on the rail 5 ns after PRE_N falls; the write driver drives a bitline in
0.18 to 0.73 ns, writes a cell in 0.20 to 0.86 ns, and its latch holds D through a change of D at every
crossing; the predecoder takes 0.16 to 0.55 ns with no wrong output. No block broke at a crossing.

The whole macro (``signoff sim signoff/sram16x16.toml readwrite --corner C --at vdd=V --at temp=T``, bitcell,
sa and trim extracted) wrote and read back its four words with 0 errors at the four crossings of the
specification's corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Errors
     - Write time (ns)
     - Bitline history (mV)
   * - ff, 1.32 V, 0 C
     - 0
     - 1.27
     - 0.041
   * - ss, 1.32 V, 0 C
     - 0
     - 1.67
     - 0.043
   * - ff, 0.9 V, 85 C
     - 0
     - 2.58
     - 0.025
   * - ss, 0.9 V, 85 C
     - 0
     - 4.21
     - 3.67

The first cut gave 4.02 ns at ss, 0.9 V, 85 C on the schematic; with the drawn cells and the new timing the
write there takes 4.21 ns, 0.29 ns inside the 4.5 ns budget. The bitline history there, 3.67 mV against
10 mV, is the largest of any run: SAE ends 8.88 ns after CLK fall, 1.1 ns before the next rise, so precharge
has the least time to restore the bitlines after the amplifier lets go of them. With the wider SAE stage
that was not kept (SAE ending at 8.53 ns) the same run gave 0.31 mV.

Step settings
-------------

ngspice 45 limits the time step to the tstep of ``.tran`` unless a largest step is given, so
``.tran 0.1n 2u`` forces at least 20,000 timepoints. ``make step-compare`` runs readwrite (17 cycles at
50 MHz, the same cycle and circuit as March X and reset) with six step settings at tt, 0.9 V and at
ff, 1.32 V, where the bitline history is most sensitive, and prints the table below
(``scripts/step_table.py``). The runs used the circuits of commit 0f67684 (the first cut's sense amplifier and
timing block), one ngspice thread each, two at a time beside other runs on 8 cores. CPU is user plus system
time of the whole run, including the operating point and the 256 read checks.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Errors
     - Timepoints
     - CPU (s)
     - Write time (ns)
     - Bitline history (mV)
   * - reltol 1e-4, step capped at 0.1 ns
     - tt, 0.9 V
     - 0
     - 5200
     - 513
     - 3.045
     - 0.00367
   * - reltol 1e-4, step capped at 0.1 ns
     - ff, 1.32 V
     - 0
     - 6305
     - 582
     - 1.485
     - 0.29
   * - reltol 1e-3, step capped at 0.1 ns
     - tt, 0.9 V
     - 0
     - 3837
     - 318
     - 3.054
     - 0.00361
   * - reltol 1e-3, step capped at 0.1 ns
     - ff, 1.32 V
     - 0
     - 4095
     - 346
     - 1.513
     - 0.286
   * - reltol 1e-3, largest step 0.25 ns
     - tt, 0.9 V
     - 0
     - 2070
     - 268
     - 3.190
     - 0.00376
   * - reltol 1e-3, largest step 0.25 ns
     - ff, 1.32 V
     - 0
     - 2376
     - 287
     - 1.409
     - 174
   * - reltol 1e-3, largest step 0.5 ns
     - tt, 0.9 V
     - 0
     - 1640
     - 260
     - 3.173
     - 0.00363
   * - reltol 1e-3, largest step 0.5 ns
     - ff, 1.32 V
     - 0
     - 1899
     - 272
     - 1.436
     - 207
   * - gear, reltol 1e-3, largest step 0.5 ns
     - tt, 0.9 V
     - 0
     - 2228
     - 317
     - 3.095
     - 0.00374
   * - gear, reltol 1e-3, largest step 0.5 ns
     - ff, 1.32 V
     - 0
     - 2675
     - 364
     - 1.493
     - 0.285
   * - reltol 1e-4, largest step 2 ns
     - tt, 0.9 V
     - 0
     - 3666
     - 461
     - 3.048
     - 0.0037
   * - reltol 1e-4, largest step 2 ns
     - ff, 1.32 V
     - 0
     - 4235
     - 507
     - 1.494
     - 0.291

With the trapezoidal method at reltol = 1e-3, a step larger than 0.1 ns leaves 174 to 207 mV of bitline history
at ff, 1.32 V against 0.29 mV at every other setting, while the write time moves by up to 5%. Gear at the same
reltol and a largest step of 0.5 ns keeps both figures within 0.6% of the reltol = 1e-4 reference. The
operating point and the read checks take a large fixed share of a short run, so readwrite's CPU time falls
less than its timepoints.

March X itself was then run with gear at reltol = 1e-3 (same design, row-stripe background):

.. list-table::
   :header-rows: 1

   * - Largest step
     - Corner
     - Errors
     - Timepoints
     - CPU (min)
     - Bitline history (mV)
   * - 0.5 ns
     - tt, 0.9 V
     - 0
     - 13,421
     - 27.7
     - 0.0037
   * - 0.5 ns
     - ff, 1.32 V
     - 0
     - 16,219
     - 34.0
     - 0.29
   * - 2 ns
     - tt, 0.9 V
     - 0
     - 12,573
     - 28.1
     - 0.0037
   * - 2 ns
     - ff, 1.32 V
     - 0
     - 14,606
     - 33.5
     - 0.29

The step limit is no longer what sets March X's time: its 101 cycles need about 130 timepoints each for their
edges, and each timepoint costs about 0.13 s for the whole macro. Gear with a 0.5 ns limit was then taken for
March X and reset, but in CI on the landed design (new timing block and write driver) March X stopped with
"timestep too small" at fs, 0.9 V (257 ns, a node of ctrl) and at ss, 1.32 V (466 ns, the TSPLIT pin), which
voids the run. March X and reset therefore keep the step capped at 0.1 ns with reltol = 1e-3, the setting that
passed at every corner before, and readwrite uses reltol = 1e-4 with a largest step of 2 ns (the same figures
as the capped reference at both corners for 10% less CPU). March X stays at 28 to 42 CPU-minutes a run, above
the aim of 25. The power bench (15 cycles at 20 MHz, tt, 1.2 V, first cut) gave 84.02 uA with the step capped
and reltol = 1e-3 (8,053 timepoints, 510 s) and 83.09 uA with gear and a largest step of 0.5 ns (3,189
timepoints, 351 s); its figure is held to a limit, so it keeps the capped setting. A March run still takes 28 to 34
CPU-minutes on this design, above the aim of 25.

With the drawn cells extracted (4,182 devices), ngspice's ``rusage all`` on readwrite at tt, 0.9 V with the
step capped at 0.1 ns shows where the time goes: 328 of 358 s in loading the matrix, that is evaluating the
devices (about 26 ms an iteration, 6 us a device), 13 s in factoring it, and 3.3 Newton iterations a
timepoint over 3,815 timepoints. The cap, not the edges, sets most timepoints. ``make step-compare`` gained
four variants (``scripts/gen_benches.py``, ``STEP_VARIANTS``); each was run once at tt, 0.9 V and at ff,
1.32 V on the final design, one ngspice thread each, with two to seven other runs on the 8 cores:

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Errors
     - Timepoints
     - CPU (s)
     - Write time (ns)
     - Bitline history (mV)
   * - capped_1e-3 (reference)
     - tt, 0.9 V
     - 0
     - 3,815
     - 368
     - 3.046
     - 0.0298
   * - capped_1e-3 (reference)
     - ff, 1.32 V
     - 0
     - 3,895
     - 378
     - 1.555
     - 0.0352
   * - free_trtol1_1e-3
     - tt, 0.9 V
     - 0
     - 2,201
     - 353
     - 3.062
     - 0.0298
   * - free_trtol1_1e-3
     - ff, 1.32 V
     - 0
     - 2,616
     - 393
     - 1.511
     - 0.0355
   * - tmax200p_gear_1e-3
     - tt, 0.9 V
     - 0
     - 2,323
     - 289
     - 3.108
     - 0.0297
   * - tmax200p_gear_1e-3
     - ff, 1.32 V
     - 0
     - 2,742
     - 345
     - 1.504
     - 0.0366
   * - tmax150p_tol_1e-3
     - tt, 0.9 V
     - 0
     - 2,725
     - 304
     - 3.090
     - 0.0298
   * - tmax150p_tol_1e-3
     - ff, 1.32 V
     - 0
     - 2,842
     - 304
     - 1.555
     - 0.0377
   * - tmax200p_tol_1e-3
     - tt, 0.9 V
     - 0
     - 2,198
     - 260
     - 3.100
     - 0.0293
   * - tmax200p_tol_1e-3
     - ff, 1.32 V
     - 0
     - 2,386
     - 275
     - 1.559
     - 24.2

The ``tol`` variants also set abstol = 1e-10 A and vntol = 10 uV, which took 5% of the iterations off the
capped reference. With a largest step of 0.2 ns the trapezoidal rule rings on the bitlines at ff, 1.32 V
(24.2 mV of history against 0.035), as it did at 0.25 ns before; at 0.15 ns the figures stay within 1.5% of the
reference (write time) and 0.003 mV (history) for 17 to 20% less CPU. Gear at 0.2 ns saved less at ff, 1.32 V
(9%) and is the method that stopped March X before. March X and reset therefore run with the trapezoidal rule,
reltol = 1e-3, abstol = 1e-10, vntol = 1e-5 and a largest step of 0.15 ns. March X so set, three runs at once
with up to five other runs beside them (``signoff sim signoff/sram16x16.toml march --corner C --at vdd=V``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Timepoints
     - CPU (min)
     - Bitline history (mV)
   * - fs, 0.9 V
     - 0
     - 16,081
     - 26.3
     - 0.031
   * - ff, 1.32 V
     - 0
     - 16,867
     - 27.4
     - 0.041
   * - sf, 1.32 V
     - 0
     - 16,733
     - 28.4
     - 0.054

That is 27% fewer timepoints than the capped setting (22,500 to 23,100 in the last CI) but only about 17% less
CPU, and a March run still takes 26 to 28 CPU-minutes, above the aim of 25. Evaluating the 4,182 devices at
every Newton iteration sets that time, and no step setting tried here takes it below 25 minutes without
losing the bitline figure at ff, 1.32 V.

The trim bench is the next largest share of CI (200 samples of 44 to 59 reads, about 45 s a sample beside
the March runs). A read is a ``tran 50p`` that ends shortly after SAE has fallen, so its step is capped at
50 ps. The bench run by hand on the CI's samples 1 to 4 at tt and ss (final design, one thread each, eight
at once) with a largest step of 0.1 or 0.2 ns in place of the cap gave the same code on all eight samples and
trimmed offsets within 0.1 mV, but saved nothing at tt and 10 to 24% at ss. The cap is not what sets the
bench's time, so it stays.

Whole macro
-----------

Each run below is ``signoff sim signoff/sram16x16.toml BENCH`` on the schematic of the whole macro
(about 3,800 devices, ctrl as the kit's cells as transistors) with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Errors
     - Write time (ns)
     - \|BL - BLB\| at WLEN (mV)
     - Timepoints
     - Minutes
   * - readwrite
     - tt, 0.9 V
     - 0
     - 3.05
     - 0.0037
     - 5,200
     - 10
   * - readwrite
     - ss, 0.9 V
     - 0
     - 3.93
     - 0.00005
     - 4,899
     - 10
   * - readwrite
     - ff, 0.9 V
     - 0
     - 2.53
     - 0.32
     - 5,396
     - 10
   * - march (1)
     - tt, 0.9 V
     - 0
     - 
     - 0.0096
     - 22,391
     - 31
   * - march (1)
     - tt, 1.32 V
     - 0
     - 
     - 0.0079
     - 23,880
     - 35
   * - march
     - ss, 0.9 V
     - 0
     - 
     - 0.0001
     - 22,318
     - 36
   * - march
     - ff, 0.9 V
     - 0
     - 
     - 1.20
     - 22,538
     - 35
   * - march
     - sf, 0.9 V
     - 0
     - 
     - 0.31
     - 22,392
     - 37
   * - march
     - fs, 0.9 V
     - 0
     - 
     - 0.0035
     - 22,392
     - 37
   * - march
     - ss, 1.32 V
     - 0
     - 
     - 0.00006
     - 23,659
     - 42
   * - march
     - ff, 1.32 V
     - 0
     - 
     - 1.01
     - 23,891
     - 41
   * - march
     - sf, 1.32 V
     - 0
     - 
     - 0.26
     - 23,633
     - 41
   * - march
     - fs, 1.32 V
     - 0
     - 
     - 0.0019
     - 23,947
     - 42

(1) Run before the latch supply switch of the sense amplifier was moved to the delayed enable (attempt 3 in
``doc/failures.rst``); every other run is of the current design. Minutes are wall time with six to nine
other ngspice runs on the machine's 8 cores. readwrite runs at reltol = 1e-4, the accuracy that its write time and
bitline history need; march runs at reltol = 1e-3 to keep its 101 cycles within time, so its bitline history
is a functional check beside readwrite's figure, and its inputs change 1.5 ns or more from any clock edge,
far beyond the 15% that this setting can put on a delay of a few nanoseconds.

``power`` at tt, 1.2 V gave 84.0 uA against 30 uA, with every bit read back right. A scratch copy of that run's deck
with each block on its own supply source (its generator is not committed) gave: sense amplifiers 45.8 uA, timing 12.9, bitline precharge rails 8.5, ctrl
4.5, trim 4.3, output latches 3.1, write drivers 2.6, row decoder 2.1 and array 0.1 uA. The attempts to bring
it down are in ``doc/failures.rst``.

``standby`` at ff, 1.32 V, 85 C gave 0.646 uA against 1 uA.

Sense path
----------

``signoff sim signoff/sram16x16.toml sa_energy --corner tt --at vdd=1.2`` gives, for the kept first cut's
sense amplifier, 282 fC a read a column, 26.6 fC for the trim and 19.1 fC for the output latch when Q changes,
with 9.8 fF of SAE load a column and 1.39 ns from SAE to Q. ``sa_noise`` estimates the input-referred noise
from ``.noise`` of the first stage held on its integrating ramp, integrated from 1 MHz to 1/(2T), with T the
time from SAE to the decision at a 1 mV split: 0.118 mV rms at ss, 0.9 V, 0.133 at ss, 1.32 V and 0.167 at ff
at both supplies. The production procedure's unit tests use 0.17 mV and twice that, and 0.9 mV (the kT/C
figure of a 5 fF node) and twice that: on 300 synthetic dies with 6 mV of raw offset sigma, no die was stopped
at any of the four, and 0.3% of dies were left above 4 mV at 1.8 mV rms only.

On the tester's path the trim bench's split ratio was 1.002 at tt and 1.008 to 1.031 at ss (2 samples each),
and 0.94 to 0.96 at ff (4 samples). With the first cut's equalize timing it had been 0.42 to 0.53.

``make split-read`` (``sram16x16/splitread.py``) ran the production procedure on the whole macro from its pins
at tt without mismatch, on the first cut's timing block: all 16 codes were 7, with code 7 switching between
+3.0 and +3.5 mV and code 8 between -4.0 and -3.5 mV, so the offset at the codes found was within 4 mV at 1 mV
resolution (58 procedure reads, 1520 s, with RST_N pulsed before each read). Without the RST_N pulse the
reads showed the history described in ``doc/failures.rst``. The column bench picked code 8 there, about 1 mV
away.

On the landed design (timing rework, equalize off in a split read) ``make split-read`` found code 7 on all 16
columns from the pins alone, each column's offset at that code between 0 and +1 mV (the final sweep's 1 mV
steps), within the 4 mV of the specification: 40 procedure reads, 39 simulated, 2031 s on one core, without the
RST_N pulse.

``signoff sim signoff/sram16x16.toml trim_fixed --corner tt --samples 2`` held each sample's code found at
1.2 V and 25 C within 1.45 mV at 0.9 and 1.32 V and at 0 and 85 C. Runs on the first cut's timing, whose
equalizer shorted the split, gave up to 11.7 mV and are not a figure of this design.

Supply current by block
-----------------------

``make power-split`` runs the timing block with ctrl and the row decoder, and one column with its 16 cells,
each block on a supply of its own, with the power bench's pins at tt, 1.2 V, 20 MHz, and multiplies the
column by 16 (schematic, the design as landed, with the first cut's sense amplifier and trim):

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Budget (uA)
   * - Bitline precharge rails
     - 7.98
     - 8.5
   * - ctrl
     - 4.41
     - 4.5
   * - Row decoder and word lines
     - 2.06
     - 2.1
   * - Write drivers and D latches
     - 2.54
     - 2.0
   * - Sense amplifiers
     - 45.21
     - 8.0
   * - Trim
     - 4.36
     - 0.3
   * - Output latches
     - 3.08
     - 1.5
   * - Timing
     - 6.38
     - 2.5
   * - Array
     - 0.18
     - 0.1
   * - Sum of the blocks
     - 76.20
     - 29.5

The power bench gave 75.90 uA for the whole macro in the same conditions. The timing block's line carries the
first cut's SAE load (9.8 fF a column); with the lean sense path of the second attempt it was 4.52 uA.

Drawn cells
-----------

bitcell, sa and trim are drawn (``layout/``). Each has its own configuration of kind analog, which runs the
kit's KLayout DRC, Magic's extraction with netgen's LVS, and one row on the cell alone at tt, ss and ff. The
last runs (``signoff run signoff/CELL.toml``) passed:

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - tt
     - ss
     - ff
   * - bitcell (3.01 x 2.77 um)
     - ``rsnm``, ``write_trip`` at 0.9 V (mV)
     - 181.95, 589.83
     - 188.59, 648.31
     - 156.71, 528.34
   * - sa (3.84 x 64.42 um)
     - ``sa_bitline_load`` (fF, at most 10; ``benches/sa_load.sp``)
     - 8.31
     - 8.34
     - 8.33
   * - trim (7.50 x 49.24 um)
     - ``trim_kick_monotonic`` (mV, at least 0)
     - 13.83
     - 7.52
     - 14.58

The margins of the extracted bit cell equal the schematic's to the last digit, because both benches are DC
sweeps, which wiring capacitance does not touch. The extracted sense amplifier adds 8.3 fF to a bitline
against 4.6 fF on the schematic: its bitline wires and input gates' poly run 64 um. The trim's row is the
smallest step of the kick between adjacent codes when the drawn amplifier's SAED crosses VDD/2, with the drawn
sa in the bench. A 2 x 2 and a 3 x 3 array of mirrored bit cells in a scratch configuration (not committed)
passed the kit's DRC deck, and failed it on Act.b and pSD.b with the columns squeezed to 2.95 um.

``signoff sim signoff/sram16x16.toml gate_loads --corner ss,ff`` on the drawn cells gave the loads that
``spice/gate_loads.sp`` holds: SAE 22.1 fF a column at ss, 0.9 V and 24.4 fF at ff, 1.32 V (8.2 and 10.7 fF on
the schematic), a word line 1.64 fF and its complement 1.65 fF a cell, and a bitline 0.81 fF a cell, each with
its stretch of wire. With those loads the timing bench, run at every corner at 0.9 and 1.32 V
(``signoff sim signoff/sram16x16.toml timing``, drawn cells extracted, the trim before its last KICK driver),
met every row after the SAE driver was resized (``doc/failures.rst``): decode delay 1.14 to 2.86 ns, decision
before precharge at least 0.57 ns, SAE ends at most 8.09 ns after CLK fall (ss, 0.9 V), SAE after the word line
at least 0.33 ns.

On the whole macro with the drawn cells extracted (``make macro``, 4,182 devices against 4,022 on the
schematic):

- ``signoff sim signoff/sram16x16.toml readwrite --corner tt``: 0 errors, write time 3.27 ns (3.23 ns on the
  schematic), 2,367 timepoints; 8 CPU-minutes before identical fingers were merged, against 6.2 on the
  schematic. With PRE_N enabling the write drivers (``doc/failures.rst``), ``make readwrite`` gives PASS, every
  word read back right, and a write time of 3.05 ns (final timing block); its waveform is
  ``doc/img/readwrite.png``.
- ``signoff sim signoff/sram16x16.toml march --corner ss --at vdd=0.9``: 0 errors, 33 CPU-minutes beside
  other runs (timing block before the SAE driver was resized).
- ``signoff sim signoff/sram16x16.toml power --corner tt``: 99.5 uA at 1.2 V, 20 MHz, every bit read back
  right (75.9 uA on the schematic). The drawn SAE net, the word lines' wire in the drawn cells and the larger
  trim and SAE drivers account for the rise; ``supply_current`` stays listed in ``signoff/pending``.
- ``signoff sim signoff/sram16x16.toml trim --corner ss --samples 16`` and ``--corner fs --samples 8``
  on the tester's path: trimmed offset 0.23 to 2.48 mV at ss and 0.45 to 2.36 mV at fs, raw offset up to
  9.7 mV, split ratio 0.962 to 1.000.

CI
--

The last CI run (``.ci/run`` on a clean clone with an empty HOME, 8 cores, commit d572b44, bitcell, sa and trim
extracted) took 63 minutes and ended SIGNOFF PASS for bitcell, sa and trim and SIGNOFF OPEN for sram16x16, where
only rows on the pending list failed. March X ran 16,081 to 16,933 timepoints with 0 errors at all ten points,
26 to 30 minutes each with seven other runs beside it; the ten runs took two rounds of the 8 cores, and the
trim bench's 200 samples (about 45 s each) and the project's rows filled the rest, so CI missed its aim of
60 minutes. ``sa_offset_trimmed`` was at most 3.02 mV on 40 samples at each corner (ss sample 38), with raw
offsets up to 24.1 mV and a split ratio of at least 0.955. ``readwrite`` wrote in 3.05 ns at tt, 0.9 V, the
bitline history in March X was at most 0.117 mV (tt, 1.32 V), standby drew 0.643 uA, the sense amplifier and
trim added at most 8.45 fF to a bitline, and every timing row was met (decode delay at least 1.16 ns, decision
0.57 ns ahead of precharge, SAE ending at most 8.01 ns after CLK fall). ``trim_fixed_code`` held the code within
4 mV on 15 of 20 samples and reached 6.08 mV at ff (1.32 V, 85 C), 5.80 mV at ss (0.9 V, 85 C), 5.48 mV at ss
and fs and 4.11 mV at ss; ``supply_current`` gave 100.5 uA. Both are listed in ``signoff/pending``, as is
``model_access_time``. The run before it (commit 440c86c, SAE stage widened) took 65 minutes and failed 4 of
200 trim samples (``doc/failures.rst``, Split reads undecided after the SAE stage was widened). The write stretch row at 0.8 V
missed (sigma over mean 0.2096 at ss, a mu/sigma of 4.77) and gates nothing.
