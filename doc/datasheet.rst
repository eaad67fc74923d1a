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
     - registers take A and the operation
     - same, and in a write DCK closes the column latches on D once ctrl's WR is out (0.31 to 1.13 ns later)
     - same as a read
     - same as a read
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
amplifier whole, and SAE ends when the delayed clock falls, as precharge would turn on in a read. Precharge
waits for the word line in every kind of cycle, and the column data latch stays closed until the word line and
the write drivers are off, so D may change at any time after its hold time. Because DCK follows ctrl's
registered WR, D must be held for up to about 1 ns after CLK rises (Pin timing below). ctrl holds the decoded
operation (RD, WR, TS) and the address in seven flip-flops.

Timing
------

All times are measured from the 50% points of the pins, with the inputs driven through 1 kOhm and CLK through
500 Ohm with 150 ps edges, on the whole macro or on the blocks named, with bitcell, sa and trim extracted and
the rest as schematic with estimated wire loads.

Read access
~~~~~~~~~~~

A read's data appears after the falling edge of its own cycle, so at 50 MHz you take Q at the next rising
edge. The read access time below is the time from CLK rise to a split of a tenth of VDD between the bitlines
at the sense amplifier, plus the time from SAE rise to Q at VDD/2. It is taken on the worst of the 16 bits in a
read that follows a read of the inverse word. CLK to Q is the whole delay from the rising edge, including the
10 ns high phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, model (ns)
     - Access, transistors (ns)
     - Model error
     - CLK to Q, transistors (ns)
     - Setup left at the next rising edge (ns)
   * - tt, 1.2 V, 25 C
     - 3.39
     - 3.45
     - 1.8%
     - 12.72
     - 7.28
   * - ss, 0.9 V, 0 C
     - 7.82
     - 8.01
     - 2.4%
     - 16.79
     - 3.21
   * - ff, 1.32 V, 85 C
     - 2.88
     - 2.92
     - 1.2%
     - 12.19
     - 7.81
   * - sf, 0.9 V, 85 C
     - 6.30
     - 6.47
     - 2.6%
     - 15.10
     - 4.90
   * - fs, 0.9 V, 0 C
     - 6.14
     - 6.28
     - 2.4%
     - 15.26
     - 4.74

The model is ``sram16x16/model.py``. Its parameters come from block runs at the same corner: the decode delay
and the word line's rise from the timing block and two row drivers, the cell's read current, the bitline's
capacitance (about 24 fF with the column's periphery and 16 cells), and SAE to Q from one column. The transistor
figure comes from a whole-macro read of the checkerboard's inverse after the checkerboard. Both are printed by
``signoff sim signoff/sram16x16.toml model`` at every corner, which CI runs (row ``model_access_time``, at most
15%). The model's CLK to Q agrees with the transistors' within 0.06 ns at every corner. ``make model-access``
sweeps the model over supply and temperature (``doc/runs.rst``, Read access time and the model).

Reading a 0 is slower than reading a 1, because the output latch pulls Q down through a keeper: SAE to Q is
4.20 ns for a 0 and 2.82 ns for a 1 at ss, 0.9 V, 0 C.

Clock
~~~~~

At ss, 0.9 V, 0 C, with the other phase at 10 ns, the macro writes and reads back correctly with a CLK high
phase down to 3.25 ns and a low phase down to 7.5 ns (``make clock-phases``, whole macro). The low phase is set
by the SAE pulse, which ends about 8 ns after CLK falls at that corner. With a shorter low phase the bitlines
start the next read further apart (3 mV at 9 ns, 94 mV at 8 ns), so keep the low phase at 9 ns or more. Other
corners and temperatures have not been bisected. Use the 50 MHz cycle of 10 ns high and 10 ns low, at which
the figures of this datasheet were taken unless they name another clock.

No node floats long enough to set a lowest clock frequency. At a 1 us clock at ff, 1.32 V, 85 C, where leakage
is largest, every bit read back right, and no bitline, latch, output or timing node moved more than 0.4 mV
within a 500 ns phase or stood more than 0.7 mV from its rail (``make slow-clock``, whole macro). Only the idle
sense amplifier's tail and head nodes drift (TAIL settles about 0.1 V below VDD within 200 ns and then holds),
and every SAE pulse resets them. Phases longer than 500 ns were not simulated.

Pin timing
~~~~~~~~~~

Each figure is the worst of ss and ff at 0.9 and 1.32 V (ss at 0 C, ff at 85 C), from ``make pin-timing``:
ctrl as the kit's standard cells in transistors (the kit's Liberty stops at 1.08 V), and D on the column's data
latch with the timing block. A negative hold time means that the input may change before the edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Setup to CLK rise (ns)
     - Hold after CLK rise (ns)
   * - A[3:0]
     - 0.58
     - -0.06
   * - CE
     - 0.93
     - -0.06
   * - WE
     - 0.82
     - -0.07
   * - TSPLIT
     - 0.55
     - -0.04
   * - D[15:0]
     - -0.23
     - 1.01

D is taken by its column's latch, which closes only in a write, 0.31 to 1.13 ns after CLK rises, when ctrl's WR
is out. D may therefore arrive shortly after the edge but must be held for about 1 ns, longer than a flip-flop
in the same clock domain holds it. Launch D from the falling edge, or hold it for the cycle.

Reset
~~~~~

Assert RST_N at power-up, across at least one rising edge of CLK. It clears the operation registers and Q at
once, and the address registers at that edge. For the first cycle after reset to be taken, RST_N must rise at
least 0.60 ns before a rising edge of CLK (recovery). If it rises 0.09 ns or less before the edge, or after it,
that edge still sees reset (removal): the cycle is idle and the next edge starts the first cycle. Keep the rise
of RST_N out of the window between these two times. To clear the address, RST_N must fall at least 0.52 ns
before the rising edge that it is held low across.

Pin loads
~~~~~~~~~

The input capacitance is the charge through the pin's source over a step, divided by VDD (``make pin-timing``).

.. list-table::
   :header-rows: 1

   * - Pin
     - tt, 1.2 V (fF)
     - ss and ff, 0.9 and 1.32 V (fF)
   * - CLK
     - 33.4
     - 30.4 to 35.6
   * - RST_N
     - 80.5
     - 71.1 to 93.4
   * - CE, WE
     - 4.7
     - 4.2 to 4.9
   * - TSPLIT
     - 4.1
     - 3.8 to 4.2
   * - A[3:0]
     - 3.0
     - 2.7 to 3.2
   * - D[15:0]
     - 2.8
     - 2.7 to 3.0
   * - TRIM[4c+3], [4c+2], [4c+1], [4c]
     - 1.79, 1.08, 0.80, 0.65
     - 0.64 to 1.85

Every figure in this datasheet loads Q with the kit's sg13g2_inv_1 and 10 fF. With a larger load, SAE to Q and
the edges of Q grow as below (split reads of one column with 100 mV between VPRE_T and VPRE_C; the first figure
is ff, 1.32 V, the second ss, 0.9 V).

.. list-table::
   :header-rows: 1

   * - Load beside the inverter
     - SAE to Q rise (ns)
     - SAE to Q fall (ns)
     - Q rise, 10-90% (ns)
     - Q fall, 10-90% (ns)
   * - 10 fF
     - 1.04 to 2.94
     - 1.53 to 4.33
     - 0.10 to 0.28
     - 0.26 to 0.64
   * - 30 fF
     - 1.09 to 3.11
     - 1.63 to 4.62
     - 0.18 to 0.59
     - 0.37 to 0.98
   * - 100 fF
     - 1.24 to 3.69
     - 1.87 to 5.38
     - 0.51 to 1.72
     - 0.72 to 2.16

Supply current and Vmin
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - Alternating read and write of checkerboard words, tt, 1.2 V, 20 MHz
     - 100.5 uA, unmet (75.9 uA on the schematic)
     - 30 uA
     - CI (``signoff sim signoff/sram16x16.toml power --corner tt``), drawn cells extracted
   * - The same at 50 MHz
     - 250.9 uA
     -
     - ``make power-50mhz``, drawn cells extracted
   * - Standby of the array alone (256 cells), word lines off, bitlines precharged, ff, 1.32 V, 85 C
     - 0.643 uA
     - 1 uA
     - CI (``signoff sim signoff/sram16x16.toml standby``), extracted bit cell
   * - Vmin of the bit cell: the lowest supply at which both N-curve mu/sigma are at least 5, 50 samples
     - 0.812 V at ss, 0 C (tt 0.727, ff 0.609, sf 0.696, fs 0.723 V); the model predicts 17 to 34 mV less
     -
     - ``make model-vmin``, extracted bit cell

Both currents are about 5.0 pC a cycle, so the current follows the clock rate. The macro enters standby after
one idle cycle (CE low at a rising edge) whatever the clock does afterwards. The standby figure is the array's
alone: the periphery's leakage is not included, and the whole macro's standby current has not been measured.

Trimming on the tester
----------------------

Each column's sense amplifier has a 4-bit trim, TRIM[4c+3:4c] for column c, that shifts its offset over
-7.5 to +7.5 steps; codes 7 and 8 are the two middle steps. The code is found once a die, at 1.2 V, by split
reads, and the tester then holds it on the trim pins for life (in a fuse or a register of the SoC). A split read
is a read cycle with TSPLIT high: no word line rises, precharge stays on, and the sense amplifiers decide on the
split between VPRE_T and VPRE_C.

The tester's sequence is:

1. Power the die at 1.2 V, assert RST_N across a rising edge of CLK, and tie VPRE_T and VPRE_C to VDD.
2. Start the production procedure, ``python3 -m sram16x16.trim --vdd 1.2`` (``--help`` gives its protocol).
   For every read it writes a line ``read vpre_t=V vpre_c=V trim=0xHHHHHHHHHHHHHHHH`` on stdout.
3. For each such line, set VPRE_T, VPRE_C and TRIM[63:0], clock one cycle with CE and TSPLIT high and WE low,
   and write Q[15:0] back on stdin as one line (0x1234 or decimal).
4. At the end the procedure writes ``result trim=0xHHHHHHHHHHHHHHHH`` and one ``column C code N`` line a column,
   and exits 0. A garbled reply, or a column that no code trims, ends it with a message on stderr and exit
   status 1; such a die is rejected.

The procedure reads every code at zero split, then the codes next to each change at +/-4 mV, votes three reads
where a read comes out backwards, and ranks the candidates on a falling split of eight levels, so that read
noise neither stops a good die nor picks a worse code. On the extracted sa and trim it left at most 3.02 mV on
40 samples at each corner on split reads, with the code found at that corner's own supply and temperature (CI,
``sa_offset_trimmed``). In a normal read the bitlines float when SAE rises, the trim's steps are larger than on a
split read, and the codes found on split reads fail the 4 mV limit (``review_v3`` in ``signoff/pending``). With
the split reads' trim steps and CI's raw offset spread, over 10,000 model dies a corner the procedure leaves
every column of every die within 4 mV at tt, ff and sf, fails one die in 10,000 at ss, and fails 1.03% of the
dies at fs, whose far trim steps are uneven (``make model-yield``).

A code found at 1.2 V and 25 C fails the 4 mV limit when held at other supplies and temperatures
(``trim_fixed_code``, unmet), because the trim's kick scales with VDD while the offset does not. It is worst at
ss, 0.9 V, 0 C, where many columns miss. The 6.08 mV at ff, 1.32 V, 85 C of CI's 4 samples a corner is not a
bound.

The default code, for a part that is not trimmed, is 8 on every column (TRIM[4c+3] high and the other three
low), as in every whole-macro bench. Its offset is then its raw offset (up to 24.1 mV on CI's 200 samples)
plus or minus half a step. In a read at 50 MHz the word line stays on for the
whole high phase and the cell pulls the read bitline most of the way to ground before SAE fires, so an offset of
that size leaves a wide margin there, but no whole-macro run with mismatch has been made. The trim matters
where the split at SAE is small: at short high phases, and in the split reads themselves.

Stability and start-up
----------------------

The macro contains no feedback amplifier and no self-biased block: the sense amplifier is a clocked latch, and
every other block is static or clocked logic. No stability or start-up figure applies. Every state of the
array and the latches is set by a write or by RST_N.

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

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - Array, 16 x 16 bit cells of 3.01 x 2.77 um
     - 2,134 (48.2 x 44.3 um)
     - drawn (``layout/bitcell.tcl``)
   * - Sense amplifiers, 16 of 3.84 x 64.42 um
     - 3,958
     - drawn (``layout/sa.tcl``)
   * - Trims, 16 of 7.50 x 49.24 um
     - 5,909
     - drawn (``layout/trim.tcl``)
   * - ctrl, 16 kit cells
     - 423 of cells
     - Yosys's area report of the synthesised netlist (``build/ctrl/ctrl_stat.txt``)
   * - Precharge, write drivers and output latches (45 devices a column), 16 row drivers, 2 predecoders and
       the timing block: 1,026 devices
     - about 3,100
     - estimate at 3 um2 a device, not drawn
   * - Whole macro
     - about 15,500 of cells, about 19,000 with wiring
     - estimate: the drawn cells, the synthesised ctrl, the device estimate, and 20% for wiring

The drawn core (array, sense amplifiers and trims) is 12,000 um2, of which the sense path takes 82%. The sense
amplifier and trim are 2.5 column pitches wide, so they cannot yet be placed under the array, and the whole
macro is not drawn.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Delivered
     - Where, or why not
   * - Transistor netlist of the macro, schematic
     - yes
     - ``build/spice/sram16x16.sp`` (``make macro``), from ``xschem/``, ``spice/`` and ``build/spice/ctrl.sp``
   * - Transistor netlist with the drawn cells extracted
     - yes
     - ``build/spice/sram16x16_drawn.sp`` (``make macro``), capacitance only
   * - Verilog model of the pins
     - yes
     - ``rtl/sram16x16_model.sv``, with ``rtl/ctrl.sv``
   * - Layout of the core cells
     - yes
     - ``layout/bitcell.tcl``, ``layout/sa.tcl``, ``layout/trim.tcl`` (Magic; ``make layout`` writes GDS)
   * - Python model of access time, margins and trim yield
     - yes
     - ``sram16x16/model.py`` and the model's make targets (``doc/runs.rst``)
   * - Liberty
     - no
     - the macro is judged at transistor level; its timing is this datasheet's, and the kit's Liberty stops at
       1.08 V, below the macro's range
   * - LEF
     - no
     - the whole macro is not drawn, so it has no outline or pin placement yet
   * - Layout of the whole macro
     - no
     - the sense path is not yet drawn at the column's pitch, and the periphery is not drawn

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
   * - N-curve mu/sigma, 0.9 V, 50 samples (extracted bit cell)
     - read 8.65, write 6.75 (ss) worst; on the schematic read 9.90, write 7.48 (ss)
     - at least 5
     - CI (``signoff sim signoff/sram16x16.toml ncurve``); ``make margins`` for the schematic
   * - N-curve mu/sigma, 0.8 V, 50 samples (stretch, extracted bit cell)
     - read 6.28, write 4.77 (ss), unmet; on the schematic read 7.25, write 5.43 (ss)
     - at least 5
     - CI; ``make margins`` for the schematic
   * - Read access time, model against transistors (``model_access_time``)
     - 2.92 (ff) to 8.01 ns (ss) on the transistors, the model within 2.6% at every corner and 2.75% at the
       eight crossings of ss and ff with 0.9 and 1.32 V and 0 and 85 C
     - 15%
     - CI (``signoff sim signoff/sram16x16.toml model``); ``make model-access``
   * - The model's split of a tenth of VDD after CLK rise (``model_split_time``, project row)
     - 3.62 ns (ss) worst; 3.94 ns at ss, 0.9 V, 85 C
     - at most 4.0 ns
     - CI; ``make model-access``
   * - Shortest high and low phase of CLK, ss, 0.9 V, 0 C, whole macro
     - 3.25 ns and 7.5 ns (9 ns for a bitline history under 10 mV)
     -
     - ``make clock-phases``
   * - Standby current of the array alone (256 cells; periphery not included), ff, 1.32 V, 85 C (extracted bit
       cell)
     - 0.643 uA
     - 1 uA
     - ``signoff sim signoff/sram16x16.toml standby``
   * - Supply current, tt, 1.2 V, 20 MHz (drawn cells extracted)
     - 100.5 uA, unmet (75.9 uA on the schematic)
     - 30 uA
     - CI (``signoff sim signoff/sram16x16.toml power --corner tt``)
   * - Sense amplifier offset after trim (extracted sa and trim, tester's path)
     - split reads, code found at each corner: at most 3.02 mV, 40 samples at each corner; at most 2.98 mV,
       4 samples at each of eight crossings of ss and ff with 0.9 and 1.32 V, 0 and 85 C; fails in a normal
       read (pending, ``review_v3``)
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

.. figure:: img/ncurve_supply.png

   N-curve mu/sigma against supply at every corner: lines from the model's block runs of the extracted bit cell
   without mismatch (solid with all of the kit's mismatch parameters, dotted with the thresholds alone), circles
   from 50-sample runs of the extracted cell (``make model-ncurve-supply``).

.. figure:: img/butterfly.png

   Read butterfly of the bit cell at every corner, 0.9 V, WL = VDD and WLB = 0 (schematic, ``make margins``).

.. figure:: img/offset_histogram.png

   Untrimmed and trimmed offset magnitude of 10,000 model dies at each corner (raw sigma from CI's trim samples,
   step tables of the extracted sa and trim from ``make sense-steps``), with CI's 40 transistor samples a corner
   drawn as ticks (``make model-yield``).

.. figure:: img/trim_steps.png

   Offset of the sense amplifier against its trim code at every corner, without mismatch (extracted sa and
   trim, schematic output latch, ``make sense-steps``).
