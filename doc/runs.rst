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

``make sense-steps`` finds the offset at each of the 16 codes at every corner, without mismatch, to 0.16 mV.

.. list-table:: Trim step and range (schematic of sa, trim and doutlat, no mismatch, ``make sense-steps``)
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
     - 5.17
     - 4.22
     - 5.62
     - -0.18
     - 5.62
     - -39.0
     - +38.5
   * - ss, 0.9 V, 0 C
     - 4.88
     - 3.12
     - 5.94
     - -0.36
     - 5.94
     - -35.9
     - +37.3
   * - ff, 1.32 V, 85 C
     - 4.82
     - 4.06
     - 5.31
     - -0.16
     - 5.31
     - -35.1
     - +37.3
   * - sf, 0.9 V, 85 C
     - 4.33
     - 3.75
     - 5.00
     - -0.13
     - 5.00
     - -30.2
     - +34.8
   * - fs, 0.9 V, 0 C
     - 4.33
     - 2.66
     - 5.00
     - -0.39
     - 5.00
     - -34.8
     - +30.2

The LSB spreads 1.19 times over the corners (budget 1.6), the largest gap between adjacent codes is 5.94 mV at
ss (budget 8 mV, C3), the carry error is at most 0.39 LSB (fs), and the range reaches at least -30.2 and
+30.2 mV (budget +/-27 mV).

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

The closest is the decode delay at ff, 1.32 V, 0 C, 3% above its limit. precharge, wdrv and predec have no
bench of their own and were not run at the crossings; they run inside the whole-macro benches below, and
``march_x`` in CI meets the crossings through its corners (ss and ff at 0.9 and 1.32 V).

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
