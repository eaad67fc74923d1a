sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM hard macro for IHP SG13G2, built from sg13_lv
devices only. It is designed to write and read correctly from 0.9 to 1.32 V and from 0 to 85 C at the typical,
slow, fast and both skewed process corners. The figures below say which of these have been simulated, and on
what. The bit cell, the sense amplifier and the trim are drawn and extracted; the rest of the periphery is
simulated from its schematic with estimated wire loads.

The bit cell is the 8T transmission-gate cell. Each side of the cross-coupled pair has an NMOS access device
on WL and a PMOS access device on WLB in parallel, so a write pulls both storage nodes at once. The price is
read stability: in a read both access devices pull the low storage node towards the precharged bitline, so the
pull-down is made three times as wide as an access device and the PMOS devices are drawn at L = 0.18 um.

Each column has a PMOS precharge and equalizer, a write driver with its own data latch, a latch sense
amplifier with a 4-bit offset trim, and an output latch. The control block ctrl is synthesised into the kit's
standard cells. Everything else is full custom.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. The rising edge takes the inputs. The high phase accesses the array and the low phase
       precharges it.
   * - RST_N
     - in
     - Reset, active low. It clears the operation registers and Q at once, so a cycle in progress ends
       without a word line, and clears the address registers at the next rising CLK edge. Hold it low across
       at least one rising edge of CLK. Assert it at power-up.
   * - CE
     - in
     - Chip enable. Low at a rising edge makes the cycle idle.
   * - WE
     - in
     - Write enable. High writes D to A, low reads A.
   * - TSPLIT
     - in
     - Split read for trimming. High with CE high and WE low: no word line rises and the sense amplifiers
       decide on the split between VPRE_T and VPRE_C.
   * - A[3:0]
     - in
     - Word address.
   * - D[15:0]
     - in
     - Write data.
   * - TRIM[63:0]
     - in
     - Sense amplifier trim, TRIM[4c+3:4c] for column c. Static in use.
   * - Q[15:0]
     - out
     - Read data. It holds the last read through writes and idle cycles, and is 0 after reset.
   * - VDD, VSS
     - supply
     - 0.9 to 1.32 V.
   * - VPRE_T, VPRE_C
     - supply
     - Precharge rails of BL and BLB. Tie them to VDD in use. The tester splits them to trim.

Cycle
-----

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Event
     - Read
     - Write
     - Split read
     - Idle
   * - CLK rises
     - registers take A and the operation; the column latches close on D
     - same
     - same
     - same
   * - after the clock-to-output time
     - precharge and equalize off
     - same, and the write drivers pull BL to D and BLB to its complement
     - equalize off, precharge stays on
     - nothing moves
   * - after the decode delay (WLEN)
     - the word line rises (WL up, WLB down)
     - same, on bitlines already driven
     - no word line
     -
   * - CLK falls
     - WL off, SAE pulse starts, Q follows the sense amplifier
     - WL and the write drivers off, no SAE
     - SAE pulse starts, Q updates
     -
   * - after the word line has fallen
     - precharge and equalize on; the column latches open
     - same
     - precharge still on, equalize stays off
     -
   * - SAE falls, inside the low phase
     - the sense amplifier returns to the precharged bitlines; Q holds
     -
     - same
     -

The decode delay covers the registers' clock-to-output time and the predecoder, so no other word line
glitches. In a split read precharge stays on, so the forced split of VPRE_T and VPRE_C reaches the sense
amplifier whole, and SAE ends when the delayed clock falls, as precharge would turn on in a read. Precharge waits for the word line in every kind of cycle, and the column data latch stays closed until
the word line and the write drivers are off, so D may change at any time after its hold time. ctrl holds the
decoded operation (RD, WR, TS) and the address in seven flip-flops.

Trimming on the tester
----------------------

Each column's sense amplifier has a 4-bit trim, TRIM[4c+3:4c] for column c, that shifts its offset over
-7.5 to +7.5 steps. The code is found once a die, at 1.2 V, by split reads: hold TSPLIT and CE high and WE low,
set VPRE_T and VPRE_C a few millivolts apart around VDD and the trim pins to a trial code, and read Q after
one clock cycle. No word line rises in a split read, and the sense amplifier decides on the split of the
precharge rails. The production procedure reads every code at zero split, then the codes next to each change
at +/-4 mV, votes three reads where a read comes out backwards, and ranks the candidates on a falling split
of eight levels, so that read noise neither stops a good die nor picks a worse code. It runs from a tester's
script as ``python3 -m sram16x16.trim --vdd 1.2``, which writes one request line a read on stdout and takes Q
back on stdin; ``--help`` gives the protocol. The code found is held for life. On the extracted sa and trim a
code found at 1.2 V and 25 C leaves up to 6.08 mV at ff, 1.32 V, 85 C, over the 4 mV limit, on 5 of 20 samples
(row ``trim_fixed_code`` in CI, unmet).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 25 C
   * - ss
     - slow, worst-case R, C and HBT
     - 0.9 V
     - 0 C
   * - ff
     - fast, best-case R, C and HBT
     - 1.32 V
     - 85 C
   * - sf
     - slow NMOS, fast PMOS
     - 0.9 V
     - 85 C
   * - fs
     - fast NMOS, slow PMOS
     - 0.9 V
     - 0 C

The array and cell rows are also run at 0.9 V at every corner, and March X at 0.9 and 1.32 V at every corner.

Layout
------

Three cells are drawn in Magic, each by a short script in ``layout/`` that ``make layout`` runs, and each
passes the kit's KLayout DRC deck and an LVS match against its schematic in its own sign-off configuration
(``signoff/bitcell.toml``, ``signoff/sa.toml``, ``signoff/trim.toml``). The whole-macro benches simulate
the three as signoff extracts them (capacitance only), inside the schematic of the rest.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Devices extracted
     - Drawing
   * - bitcell
     - 3.01 x 2.77
     - 8
     - Both halves mirrored about the centre, all gates vertical. BL and BLB on Metal1 at the cell's sides,
       WL, WLB and the supplies on Metal2. Columns mirror in x and rows in y; each cell ties its substrate
       and well.
   * - sa
     - 3.84 x 64.42
     - 54 (12 shorted dummies)
     - Input pair, PMOS latch and reset pair in common-centroid rows (AABBBBAA) with dummies at both ends;
       the other pairs mirrored about their shared source. DA/DB and OUT/OUTB on mirrored tracks.
   * - trim
     - 7.50 x 49.24
     - 53 (4 shorted dummies)
     - Two strips of 15 unit devices (0.7/0.13 um) in one orientation with a dummy at each end, the kick
       lines on Metal2 between grounded shields, each leg's switch sized to its leg.

The cells are not yet pitch-matched: the sense amplifier is 0.83 um and the trim 4.49 um wider than a
column. The project's own measure of LU.b and the wide-metal spaces (``sram16x16/layout_rules.py``) finds no
violation in the bit cell tiled as the 16 x 16 array, in sa or in trim (rows ``layout_lu_b`` and
``layout_wide_metal``).

.. figure:: img/layout_bitcell.png

   The bit cell (``make layout-png``).

.. figure:: img/layout_sa.png

   The sense amplifier, turned on its side: the bitline inputs are at the left (``make layout-png``).

.. figure:: img/layout_trim.png

   The trim, turned on its side (``make layout-png``).

Figures
-------

Each figure below names the run that made it and what it was run on. Drawn cells are extracted by signoff
from their layouts; the rest is schematic, with the kit's corner models and the estimated wire loads of
``spice/wireload.sp``. Schematic devices leave ``as``, ``ad``, ``ps`` and ``pd`` at zero, which the kit's
sg13_lv subcircuits read as a request to compute them from W and the finger count (for one finger,
as = ad = W x 0.34 um and ps = pd = 2 (W + 0.34 um), ``sg13g2_moslv_mod.lib``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 12 38

   * - Figure
     - Value
     - Limit
     - Run
   * - Write and read back at 0.9 V, 50 MHz
     - 0 errors at tt and at ff, 1.32 V, 0 C; ss, 1.32 V, 0 C; ff, 0.9 V, 85 C; ss, 0.9 V, 85 C (drawn cells
       extracted)
     - 0 errors
     - ``make readwrite``; ``signoff sim signoff/sram16x16.toml readwrite`` at those crossings
   * - March X, 16 words, 50 MHz (drawn cells extracted)
     - 0 errors at all five corners, 0.9 and 1.32 V
     - 0 errors
     - CI (``make test``)
   * - Write time (CLK rise to both storage nodes past VDD/2), 0.9 V
     - 3.05 ns tt; 4.21 ns at ss, 85 C (drawn cells extracted)
     - 4.5 ns
     - ``make readwrite``; ``signoff sim signoff/sram16x16.toml readwrite --corner ss --at temp=85``
   * - \|BL - BLB\| when WLEN rises after a read of the inverse word
     - 0.117 mV (tt, 1.32 V) worst in March X at every corner; 3.67 mV in readwrite at ss, 0.9 V, 85 C, where
       SAE ends latest (drawn cells extracted)
     - 10 mV
     - CI; ``signoff sim signoff/sram16x16.toml readwrite --corner ss --at temp=85``
   * - Read SNM, 0.9 V (extracted bit cell)
     - 156.7 mV (ff) worst
     - at least 70 mV
     - ``signoff run signoff/bitcell.toml``
   * - Write trip, 0.9 V (extracted bit cell)
     - 528.3 mV (ff) worst
     - at least 120 mV
     - ``signoff run signoff/bitcell.toml``
   * - N-curve mu/sigma, 0.9 V, 50 samples
     - read 9.90, write 7.48 (ss)
     - at least 5
     - ``make margins``
   * - Standby current, ff, 1.32 V, 85 C (extracted bit cell)
     - 0.643 uA
     - 1 uA
     - ``signoff sim signoff/sram16x16.toml standby``
   * - Supply current, tt, 1.2 V, 20 MHz (drawn cells extracted)
     - 100.5 uA, unmet (75.9 uA on the schematic)
     - 30 uA
     - CI (``signoff sim signoff/sram16x16.toml power --corner tt``)
   * - Sense amplifier offset after trim (extracted sa and trim, tester's path)
     - at most 3.02 mV, 40 samples at each corner; at most 2.98 mV, 4 samples at each of eight crossings of
       ss and ff with 0.9 and 1.32 V, 0 and 85 C
     - 4 mV
     - CI (``make test``); ``signoff sim signoff/sram16x16.toml trim`` at the crossings
   * - Trim LSB (extracted sa and trim)
     - 4.24 (sf) to 5.94 mV (ss)
     - at most 7 mV
     - ``make sense-steps``
   * - Trim range (extracted sa and trim)
     - -28.8 to +34.8 mV at least (sf)
     - +/-27 mV
     - ``make sense-steps``
   * - Decode delay (CLK rise to WLEN)
     - 1.03 (ff, 1.32 V, 0 C) to 3.27 ns (ss, 0.9 V, 85 C)
     - at least 1 ns
     - ``signoff sim signoff/sram16x16.toml timing`` at those crossings
   * - Sense amplifier input-referred noise (``.noise`` estimate)
     - 0.12 (ss, 0.9 V) to 0.17 mV rms (ff)
     -
     - ``signoff sim signoff/sram16x16.toml sa_noise``

.. figure:: img/readwrite.png

   A write of row 3 and reads of rows 0 and 1 at 50 MHz, tt, 0.9 V: the word line rises after the decode delay
   and falls at CLK fall, the written or read bitline swings fully while it is high, SAE fires after the word
   line has fallen, and Q0 follows the word read (bitcell, sa and trim extracted, the rest schematic; drawn
   from the wave file of ``signoff sim signoff/sram16x16.toml readwrite --corner tt``, the run of ``make
   readwrite``). When SAE rises the amplifier's input devices pull the bitline that the read discharged about
   0.1 V below ground for about 2 ns, with every word line off.

.. figure:: img/butterfly.png

   Read butterfly of the bit cell at every corner, 0.9 V, WL = VDD and WLB = 0 (schematic, ``make margins``).

.. figure:: img/trim_steps.png

   Offset of the sense amplifier against its trim code at every corner, without mismatch (extracted sa and
   trim, schematic output latch, ``make sense-steps``).
