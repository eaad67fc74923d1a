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
     - 5.33
     - 4.22
     - 6.41
     - -0.06
     - 6.41
     - -37.9
     - +42.1
   * - ss, 0.9 V, 0 C
     - 5.94
     - 4.22
     - 8.44
     - -0.13
     - 8.44
     - -34.8
     - +54.3
   * - ff, 1.32 V, 85 C
     - 4.81
     - 3.91
     - 5.62
     - -0.06
     - 5.62
     - -34.0
     - +38.2
   * - sf, 0.9 V, 85 C
     - 4.24
     - 3.28
     - 5.16
     - -0.12
     - 5.16
     - -28.8
     - +34.8
   * - fs, 0.9 V, 0 C
     - 5.00
     - 0.78
     - 13.44
     - -0.09
     - 13.44
     - -33.8
     - +41.2

The table is from ``make sense-steps`` on the final timing block. An earlier run of the same target, before the
SAE driver's last change, gave at fs an LSB of 5.04 mV with steps of 3.75 to 6.41 mV. On the final block the
far codes at fs step unevenly: from code 0 to 1 by 13.44 mV, from 2 to 3 by 9.22 mV and from 11 to 12 by only
0.78 mV, while the steps next to the middle (6 to 9) stay at 4.5 to 7.5 mV. Two runs gave the same table. The
cause was not looked into; the pattern is that of far codes whose kick lands late against the amplifier's tail,
as in ``trim_far_codes_ss`` (``doc/failures.rst``, Far trim steps uneven at fs). The other corners moved by at
most 0.16 mV.

The LSB spreads 1.40 times over the corners (budget 1.6), the carry error is at most 0.13 LSB (ss), and the
range reaches at least -28.8 and +34.8 mV (sf; budget +/-27 mV). The largest gap misses its budget of 8 mV at
fs (13.44 mV, above) and at ss, 0.9 V, 0 C: the steps from code 0 to 1 (8.44 mV) and from 2 to 3 (8.13 mV) are the first-stage kicks far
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

Read access time and the model
------------------------------

The model bench (``sram16x16/modelbench.py``, bench ``model``, run by CI at every corner) makes the model's
block runs at the corner that signoff gives it, evaluates ``sram16x16/model.py`` and times the same read on the
whole macro. bitcell, sa and trim are extracted in every run, the rest is schematic with estimated wire loads.
The block runs are:

- the timing block, two row drivers with their rows' loads and one column with its 16 cells, in two reads
  (the decode delay, the word line's rise from WLEN, CLK fall to SAE, and SAE to Q for a 0 and a 1);
- the column and its 16 cells with each bitline pulled a tenth of VDD down in turn (the bitline capacitance,
  from the charge drawn);
- one bit cell with both access devices on and the read bitline at 95% of VDD (the read current).

The whole-macro read is reset, row 0's checkerboard word and then row 1's inverse word, timed on every bit of
the second read. ``signoff sim signoff/sram16x16.toml model --corner tt,ss,ff,sf,fs`` gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 25 C
     - ss, 0.9 V, 0 C
     - ff, 1.32 V, 85 C
     - sf, 0.9 V, 85 C
     - fs, 0.9 V, 0 C
   * - Decode delay (ns)
     - 1.408
     - 2.871
     - 1.272
     - 2.525
     - 2.312
   * - WLEN to WL (ns)
     - 0.202
     - 0.638
     - 0.142
     - 0.415
     - 0.460
   * - Cell read current (uA)
     - 81.3
     - 20.6
     - 115.4
     - 28.0
     - 34.1
   * - Bitline capacitance, BL / BLB (fF)
     - 24.35 / 24.24
     - 24.80 / 24.70
     - 24.05 / 23.95
     - 24.67 / 24.57
     - 24.63 / 24.53
   * - SAE to Q, reading 0 / 1 (ns)
     - 1.741 / 1.156
     - 4.198 / 2.820
     - 1.438 / 0.932
     - 3.283 / 2.133
     - 3.298 / 2.182
   * - Split of a tenth of VDD, model / transistors (ns)
     - 1.646 / 1.702
     - 3.617 / 3.828
     - 1.441 / 1.473
     - 3.019 / 3.165
     - 2.837 / 2.991
   * - Access time, model / transistors (ns)
     - 3.387 / 3.448
     - 7.815 / 8.007
     - 2.880 / 2.916
     - 6.301 / 6.469
     - 6.135 / 6.283
   * - Model error (``model_access_time``, at most 15%)
     - 1.75%
     - 2.40%
     - 1.25%
     - 2.59%
     - 2.36%
   * - CLK to Q, model / transistors (ns)
     - 12.70 / 12.72
     - 16.76 / 16.79
     - 12.16 / 12.19
     - 15.04 / 15.10
     - 15.21 / 15.26
   * - Bitline history at WLEN (mV)
     - 0.039
     - 0.044
     - 0.036
     - 0.027
     - 0.031
   * - Whole-macro timepoints, bench CPU (s)
     - 483, 151
     - 415, 142
     - 491, 128
     - 438, 134
     - 431, 127

The model is a little fast at every corner, probably because it counts the cell's current from the word line's
50% point, where at 0.9 V the access device has only just reached its threshold. The split itself is a small
share of the access time: the decode delay and SAE to Q set most of it, and reading a 0 is the slower side at every corner
because of the output latch's keeper (review V2).

The planted fault ``tests/faults/narrow_wordline_driver.patch`` draws the row's word-line driver at the row
gate's own size (PMOS 0.3 um, NMOS 0.15 um). On a patched copy, ``signoff sim signoff/sram16x16.toml model
--corner tt,ss,ff,sf,fs`` moved WLEN to WL at ss from 0.638 to 1.201 ns and the model's split from 3.617 to
4.180 ns, over the project's 4.0 ns line (row ``model_split_time``); the transistors' split moved to 4.083 ns
and the model error stayed at 0.8 to 1.5%. ``signoff run signoff/sram16x16.toml --only faults`` on the patched
copy failed ``model_split_time`` at ss with 4.18 ns. A driver at a quarter of its width (0.4 and 0.15 um) moved
the model's split at ss only to 3.965 ns, under the line, so the fault uses the gate's size.

``make model-access`` runs the block runs alone (bench ``model_blocks``) at every corner, at 0.9, 1.1 and
1.32 V and at 0 and 85 C, and the whole model bench at the eight crossings of ss and ff with 0.9 and 1.32 V and
0 and 85 C (13.6 minutes, 26 CPU-minutes, two runs at a time). Times in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - T (C)
     - Decode
     - Split, model
     - Access, model
     - Access, transistors
     - Error
   * - ss
     - 0.9
     - 85
     - 3.260
     - 3.937
     - 8.277
     - 8.506
     - 2.70%
   * - ss
     - 0.9
     - 0
     - 2.871
     - 3.617
     - 7.815
     - 8.007
     - 2.40%
   * - fs
     - 0.9
     - 85
     - 2.661
     - 3.146
     - 6.618
     -
     -
   * - tt
     - 0.9
     - 85
     - 2.575
     - 3.061
     - 6.434
     -
     -
   * - ss
     - 1.1
     - 85
     - 2.191
     - 2.564
     - 5.231
     -
     -
   * - ff
     - 0.9
     - 85
     - 2.074
     - 2.434
     - 5.104
     - 5.199
     - 1.83%
   * - ff
     - 0.9
     - 0
     - 1.774
     - 2.155
     - 4.645
     - 4.777
     - 2.75%
   * - ss
     - 1.32
     - 85
     - 1.634
     - 1.880
     - 3.750
     - 3.833
     - 2.19%
   * - ss
     - 1.32
     - 0
     - 1.319
     - 1.551
     - 3.160
     - 3.233
     - 2.27%
   * - ff
     - 1.32
     - 85
     - 1.272
     - 1.441
     - 2.880
     - 2.916
     - 1.25%
   * - ff
     - 1.32
     - 0
     - 1.024
     - 1.184
     - 2.422
     - 2.476
     - 2.17%

The rest of the sweep lies between these (``build/model_access``). The access time is longest at ss,
0.9 V, 85 C (8.28 ns on the model, 8.51 ns on the transistors), where the model's split, 3.94 ns, comes within
0.06 ns of the 4.0 ns line that ``model_split_time`` holds at the five corners. The model stays within 2.75% of
the transistors at all eight crossings. Its CLK to Q is at most 16.78 ns at 50 MHz over the whole range.

Cell margins and Vmin
---------------------

``make model-cell`` (``sram16x16/cellmodel.py``) runs the N-curve bench on the extracted bit cell without
mismatch at every corner, from 0.5 to 1.35 V in 50 mV steps, and shifts each device's mismatch parameters in
turn: the threshold by a 5 mV source in series with its gate, and the current factor, W and L by the kit's
instance parameters. The kit's matching coefficients (``sg13g2_moslv_mismatch.lib``) give each parameter's
sigma, and mu/sigma is I_crit / sqrt(sum (dI/dp_i sigma_p_i)^2), on the thresholds alone (model vt) or on all
four parameters (model all). Vmin is the supply at which the worse of read and write reaches 5. A corner takes
about 13 CPU-minutes. ``make model-vmin`` checks both models with 50-sample runs of the N-curve bench at each
model's Vmin and at 0.7, 0.8, 0.9, 1.1 and 1.32 V (``build/model/vmin/check.md``). Every figure is on the
extracted bit cell, with the same netlist and seeds as CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vmin, model vt (V)
     - Vmin, model all (V)
     - mu/sigma at model all's Vmin, read / write, 50 samples
     - Vmin, 50 samples (V)
   * - tt, 25 C
     - 0.684
     - 0.696
     - 5.50 / 4.45
     - 0.727
   * - ss, 0 C
     - 0.775
     - 0.783
     - 5.92 / 4.47
     - 0.812
   * - ff, 85 C
     - 0.562
     - 0.575
     - 4.85 / 4.45
     - 0.609
   * - sf, 85 C
     - 0.673
     - 0.679
     - 4.64 / 4.89
     - 0.696
   * - fs, 0 C
     - 0.676
     - 0.689
     - 6.22 / 4.39
     - 0.723

The 50-sample Vmin is interpolated between the supplies run. Model all lies within 0 to 14% of the samples
and is optimistic on write by 8 to 14% at 0.9 V and below, so its Vmin is 17 to 34 mV low. Model vt is 9 to 19%
optimistic at 0.9 V. Runs of 300 samples at 0.9 V (``signoff sim signoff/sram16x16.toml ncurve --corner tt
--at vdd=0.9 --samples 300``, and ss) gave read 11.38 and write 8.44 at tt (model vt 11.40 and 10.02) and read
9.81 and write 6.75 at ss (9.74 and 7.82): the read figure is first order in the thresholds and the write
figure is not. On the extracted cell the 50-sample mu/sigma at 0.9 V is 8.65 (read) and 6.75 (write) at ss,
and 6.28 and 4.77 at 0.8 V, below the schematic's figures in the Bit-cell margins table above.

.. list-table:: N-curve mu/sigma, extracted bit cell, 50 samples (``make model-ncurve-supply``)
   :header-rows: 1

   * - Corner
     - 0.9 V, read / write
     - 0.8 V, read / write
   * - tt
     - 10.25 / 8.39
     - 7.75 / 6.29
   * - ss
     - 8.65 / 6.75
     - 6.28 / 4.77
   * - ff
     - 10.96 / 10.76
     - 9.31 / 8.51
   * - sf
     - 9.96 / 8.76
     - 7.41 / 6.79
   * - fs
     - 11.05 / 8.67
     - 8.62 / 6.44

Trimmed offset yield
--------------------

``make model-yield MODEL_TRIM_VALUES=RUN/spec/values.csv`` (``sram16x16/offsetmodel.py``) draws 10,000 dies of
16 columns at each corner of a trim run. The raw sigma is the root mean square of the run's
``trim.offset_raw_mv``, and each column's offset at a code is the step table of ``make sense-steps`` plus its
own draw. The production procedure trims every die with 0.17 mV rms of read noise (the largest ``sa_noise``
figure), and a die with a column above 4 mV, or whose trim stops, counts as failing. At the plan's raw sigma
of 6.5 mV (``python3 -m sram16x16.offsetmodel --sigma 6.5``) no die failed at tt, ss, ff or sf, with residuals
of at most 3.94 mV (ss). At fs 0.99% of dies failed (61 trims stopped and 38 dies above 4 mV, at most
4.24 mV), because of the irregular far steps at fs (Trim step and range above).

On the last CI run's trim samples (``make model-yield MODEL_TRIM_VALUES=build/ci_run/values.csv``, the
run's ``spec/values.csv`` copied, with the step tables of ``make sense-steps`` run again on the same commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw sigma from 40 samples (mV)
     - Dies stopped
     - Dies above 4 mV
     - Dies failing
     - Largest residual (mV)
   * - tt
     - 6.74
     - 0
     - 0
     - 0%
     - 3.55
   * - ss
     - 7.22
     - 0
     - 1
     - 0.01%
     - 4.08
   * - ff
     - 8.63
     - 0
     - 0
     - 0%
     - 3.78
   * - sf
     - 5.99
     - 0
     - 0
     - 0%
     - 2.86
   * - fs
     - 6.02
     - 39
     - 64
     - 1.03%
     - 4.33

The raw sigma is above the plan's 6.5 mV at tt, ss and ff. The transistor samples left at most 3.02 mV at every
corner, but over 10,000 model dies one die at ss and 1.03% of the dies at fs fail the 4 mV limit, the fs dies
where their offset falls on the uneven far steps. The histogram of raw and trimmed offsets is
``doc/img/offset_histogram.png``.

Pin timing
----------

``make pin-timing`` (``sram16x16/pintiming.py``) runs four command benches at ss and ff, each at 0.9 and
1.32 V (``signoff sim signoff/sram16x16.toml pin_ctrl --corner ss,ff --at vdd=0.9,1.32``, and the same for
``pin_data``, ``pin_output`` and ``pin_capacitance``, the last also at tt, 1.2 V) and writes
``build/pintiming/table.md``. bitcell, sa and trim are extracted, ctrl is the kit's standard cells as
transistors, and the rest is schematic. The whole target took about 35 minutes at two runs at a time.

Setup and hold are found by bisection to 10 ps between the midpoints of the source edges. Every input is
driven through 1 kOhm and the clock through 500 Ohm, with 150 ps edges. A register of ctrl passes when its
output is within 10% of the right rail 1 ns after CLK rises (the decode delay's lower limit) and stays there,
so the setup times include any slowing of the clock-to-output time up to that limit. ctrl drives the input
capacitance of timing and both predecoders, measured at the same corner. The column's data latch passes when
it holds the new D; whether the cell is then written is not judged. Four columns share one timing block and
ctrl, each with its selected cell and 15 cell loads.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - ss, 0.9 V
     - ss, 1.32 V
     - ff, 0.9 V
     - ff, 1.32 V
   * - A setup, worst bit, rise / fall
     - 0.575 / 0.493
     - 0.159 / 0.142
     - 0.265 / 0.200
     - 0.118 / 0.095
   * - A hold, rise / fall
     - -0.432 / -0.257
     - -0.134 / -0.098
     - -0.216 / -0.139
     - -0.098 / -0.063
   * - CE setup, read, rise / fall
     - 0.927 / 0.687
     - 0.288 / 0.212
     - 0.435 / 0.306
     - 0.206 / 0.148
   * - CE setup, write, rise / fall
     - 0.546 / 0.482
     - 0.154 / 0.142
     - 0.253 / 0.195
     - 0.118 / 0.089
   * - CE hold
     - -0.268
     - -0.104
     - -0.139
     - -0.063
   * - WE setup, rise / fall
     - 0.581 / 0.821
     - 0.177 / 0.253
     - 0.265 / 0.376
     - 0.118 / 0.177
   * - WE hold, rise / fall
     - -0.362 / -0.280
     - -0.139 / -0.110
     - -0.204 / -0.151
     - -0.093 / -0.069
   * - TSPLIT setup, rise / fall
     - 0.552 / 0.487
     - 0.154 / 0.142
     - 0.253 / 0.212
     - 0.118 / 0.101
   * - TSPLIT hold, rise / fall
     - -0.163 / -0.268
     - -0.063 / -0.104
     - -0.093 / -0.139
     - -0.040 / -0.063
   * - RST_N recovery / removal
     - 0.593 / -0.368
     - 0.183 / -0.116
     - 0.282 / -0.175
     - 0.136 / -0.087
   * - RST_N falling before the clearing edge, setup / hold
     - 0.523 / -0.286
     - 0.165 / -0.122
     - 0.224 / -0.163
     - 0.118 / -0.087
   * - D setup, rise / fall
     - -0.695 / -0.992
     - -0.281 / -0.359
     - -0.430 / -0.500
     - -0.227 / -0.250
   * - D hold, rise / fall
     - 0.711 / 1.008
     - 0.289 / 0.367
     - 0.438 / 0.508
     - 0.234 / 0.258
   * - CLK rise to DCK rise
     - 1.127
     - 0.422
     - 0.580
     - 0.312

D is taken late because DCK follows ctrl's registered WR (``DCK = WR & (CLK | WLT)`` in ``xschem/timing.sch``),
so its setup time is negative and its hold time is up to 1.01 ns, which the review's V5 asks to bring to 0.3 ns.

The input capacitance is the charge through each pin's source over a rising and a falling step, divided by
VDD, the larger of the two, with RST_N high and CE low; D is taken with its latch open.

.. list-table::
   :header-rows: 1

   * - Pin (fF)
     - ss, 0.9 V
     - ss, 1.32 V
     - ff, 0.9 V
     - ff, 1.32 V
     - tt, 1.2 V
   * - CLK / RST_N
     - 30.4 / 71.1
     - 32.3 / 78.3
     - 33.8 / 88.1
     - 35.6 / 93.4
     - 33.4 / 80.5
   * - CE / WE / TSPLIT
     - 4.33 / 4.22 / 3.84
     - 4.54 / 4.50 / 3.98
     - 4.73 / 4.66 / 4.13
     - 4.88 / 4.87 / 4.22
     - 4.67 / 4.63 / 4.08
   * - A (largest bit, A2) / D
     - 2.77 / 2.66
     - 2.92 / 2.78
     - 3.03 / 2.87
     - 3.15 / 2.95
     - 3.00 / 2.83
   * - TRIM bit 3 / 2 / 1 / 0
     - 1.80 / 1.08 / 0.80 / 0.65
     - 1.75 / 1.06 / 0.79 / 0.64
     - 1.85 / 1.11 / 0.81 / 0.66
     - 1.80 / 1.08 / 0.80 / 0.65
     - 1.79 / 1.08 / 0.80 / 0.65

Q drives the kit's sg13g2_inv_1 and 10, 30 or 100 fF, in two split reads with 100 mV between VPRE_T and
VPRE_C (``pin_output``, timing and three columns). Edges are 10 to 90%.

.. list-table::
   :header-rows: 1

   * - Figure (ns), 10 / 30 / 100 fF
     - ss, 0.9 V
     - ss, 1.32 V
     - ff, 0.9 V
     - ff, 1.32 V
   * - SAE to Q rise
     - 2.94 / 3.11 / 3.69
     - 1.18 / 1.25 / 1.47
     - 1.88 / 1.96 / 2.25
     - 1.04 / 1.09 / 1.24
   * - Q rise time
     - 0.28 / 0.59 / 1.72
     - 0.11 / 0.24 / 0.70
     - 0.16 / 0.32 / 0.91
     - 0.10 / 0.18 / 0.51
   * - SAE to Q fall
     - 4.33 / 4.62 / 5.38
     - 1.71 / 1.82 / 2.11
     - 2.81 / 3.01 / 3.46
     - 1.53 / 1.63 / 1.87
   * - Q fall time
     - 0.64 / 0.98 / 2.16
     - 0.26 / 0.39 / 0.81
     - 0.47 / 0.68 / 1.34
     - 0.26 / 0.37 / 0.72

A 0 reaches Q more slowly than a 1, because the output latch's LAT_N rises only through its 0.15/0.5 um
keeper; at ss, 0.9 V, Q falls after SAE has ended (review V2, listed in ``signoff/pending``). Not run: sf and fs,
mismatch, other temperatures, and a comparison of the ctrl figures with and without their 20 ps step cap.

Clock limits
------------

``make clock-phases`` (``scripts/clock_phases.py``) bisects the shortest high and the shortest low phase of CLK
at ss, 0.9 V, 0 C, with the other phase at 10 ns. Each run is a readwrite variant typed out by
``scripts/gen_benches.py phases`` and run as ``signoff sim signoff/sram16x16.toml readwrite -D
readwrite_deck=build/clocklimits/phases/readwrite_hH_lL.sp --corner ss`` on the whole macro, bitcell, sa and
trim extracted, reltol = 1e-4 and a largest step of 2 ns. A run took 5.5 to 7.2 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - High (ns)
     - Low (ns)
     - Errors
     - Write margin (ns)
     - SAE margin (ns)
     - Q margin (ns)
     - Bitline history (mV)
   * - 10
     - 10
     - 0
     - 7.77
     - 2.05
     - 2.69
     - 0.043
   * - 4
     - 10
     - 0
     - 1.77
     - 2.05
     - 2.68
     - 0.043
   * - 3.25
     - 10
     - 0
     - 0.98
     - 2.06
     - 2.70
     - 0.041
   * - 3.00
     - 10
     - 96
     -
     - 2.07
     -
     - 0.036
   * - 10
     - 9
     - 0
     - 7.75
     - 1.05
     - 1.68
     - 2.99
   * - 10
     - 8
     - 0
     - 7.76
     - 0.05
     - 0.68
     - 93.8
   * - 10
     - 7.5
     - 0
     - 7.77
     - -0.45
     - 0.18
     - 359.5
   * - 10
     - 7.25
     - 48
     - 7.76
     - -0.67
     - -0.07
     - 516.4
   * - 10
     - 6
     - 56
     -
     - -1.61
     -
     - 872.7

The write margin is the time from the written cell's flip to the fall of its word line. The SAE and Q
margins are counted to the next rise and to the Q check 0.5 ns before it. The write time stayed at 3.91 to
3.93 ns in every run that wrote. At a 3.00 ns high phase the word line reaches only 0.47 to 0.51 V before it
falls, and no write lands. As the low phase shrinks, SAE first ends after the next rise, so the next read
starts on bitlines that are not equalized (94 mV apart at 8 ns), Q misses its check below 7.5 ns, and at 6 ns
precharge and the writes fail too. Only ss at 0 C was bisected.

``make slow-clock`` writes and reads back two words at a 1 us clock at ff, 1.32 V, 85 C (``scripts/gen_benches.py
clocklimits``, extracted cells, reltol = 1e-4, a largest step of 2 ns): 0 errors of 96 bits, 4,546 timepoints,
6.9 CPU-minutes. Every saved node stayed within 0.7 mV of a rail and moved less than 0.4 mV within a 500 ns
phase: the bitlines, Q0 and Q1, the output and data latches, the sense amplifier's outputs, the trim nodes, the
timing block's nodes and a cell that is never accessed. The disabled sense amplifier's TAIL settles from 1.34 to
1.24 V within about 200 ns and then holds, and its HEAD sits at 0.26 V; both are reset by every SAE pulse.

``make power-50mhz`` runs the power bench at tt, 1.2 V, drawn cells extracted: 100.5 uA at 20 MHz
(``benches/power.sp``) and 250.9 uA at 50 MHz (a 20 ns variant run under the readwrite bench), every bit read
back right. Both are about 5.0 pC a cycle.

CI
--

The last CI run (``.ci/run`` on a clean clone with an empty HOME, 8 cores, commit 06fd624, bitcell, sa and trim
extracted) took 71 minutes and 536 CPU-minutes (user and system time of the whole run under ``/usr/bin/time``).
It ended SIGNOFF PASS for bitcell, sa and trim and SIGNOFF OPEN for sram16x16, where only the pending rows
``supply_current`` (100.5 uA) and ``trim_fixed_code`` (6.08 mV at ff sample 2, 5 of 20 samples above 4 mV)
failed. Both faults of sram16x16 were caught, the narrow word-line driver by ``model_split_time``.

- March X ran 16,081 to 16,933 timepoints with 0 errors at all ten points, 27.5 to 31.8 minutes each, and
  its bitline history was at most 0.117 mV (tt, 1.32 V).
- ``model_access_time`` was 1.25 to 2.59% (sf) and ``model_split_time`` at most 3.62 ns (ss), the figures of
  Read access time and the model above.
- ``sa_offset_trimmed`` was at most 3.02 mV on 40 samples at each corner (ss sample 38), with raw offsets up
  to 24.1 mV and a split ratio of at least 0.955.
- ``readwrite`` wrote in 3.05 ns at tt, 0.9 V; standby drew 0.643 uA; the sense amplifier and trim added at
  most 8.45 fF to a bitline; every timing row was met (decode delay at least 1.16 ns, SAE ending at most
  8.01 ns after CLK fall).
- On the extracted bit cell the N-curve mu/sigma at 0.9 V was at least 8.65 (read) and 6.75 (write), both at
  ss. The write stretch row at 0.8 V missed (sigma over mean 0.2096 at ss, a mu/sigma of 4.77) and gates
  nothing.

``python3 scripts/ci_cpu.py build/signoff/sram16x16/spec`` on the run gives the minutes of each bench's runs,
from the first file that a run wrote to its last. With one ngspice thread a run and no more runs than cores,
they are its CPU-minutes. The plan's column is its CI table (review T5).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run (minutes)
     - Plan (CPU-minutes)
   * - march
     - 10
     - 296.8
     - 31.8
     - 100
   * - trim
     - 200
     - 135.8
     - 0.9
     - 40
   * - trim_fixed
     - 20
     - 22.9
     - 1.3
     - 10
   * - reset
     - 3
     - 19.5
     - 7.0
     - not in the table
   * - timing
     - 10
     - 11.9
     - 1.3
     - part of 15
   * - model
     - 5
     - 11.8
     - 2.5
     - part of 21
   * - power
     - 1
     - 10.6
     - 10.6
     - part of 21
   * - readwrite
     - 1
     - 7.5
     - 7.5
     - part of 21
   * - ncurve
     - 500
     - 5.6
     - under 0.1
     - 17
   * - flow, standby, bitload, butterfly, write_trip, logic, layout_rules
     - 19
     - 1.4
     - 0.9
     - part of 15, and 10 for logic and flow
   * - All benches of sram16x16
     - 769
     - 523.8
     -
     - 222 with the rest

The other 12 CPU-minutes are the build, the unit tests, the drawn cells' checks and the faults (the model fault
reruns the model bench at five corners, 268 s of wall time with the logic fault). The ten March runs take two
rounds of the 8 cores (14:52 to 15:21 and 15:21 to 15:51 of the run), about 59 minutes, and the trim bench's
200 samples then held six cores until 15:49, so the timing, reset, trim_fixed and model runs ended at 15:58.
The second cut's CI took 63 minutes with March runs of 26 to 30 minutes. This one missed that figure by
8 minutes: its March runs were 1 to 2 minutes longer each, and the model bench and its fault are new. It is
2.2 times the aim of 240 CPU-minutes, and a machine with 2 cores would need about 270 minutes. The levers are
those of review T5: fewer March timepoints where nothing moves and fewer reads a trim sample. A row on the
model's block runs alone (bench ``model_blocks``) in place of the whole model bench would take about 3.5
minutes of wall time off the fault.
