Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless an entry says
otherwise.

Bit cell and margin benches
---------------------------

Butterfly bench read the supply as a source name
   In a control block, ``$&vdd`` after an analysis expanded to the whole ``v(vdd)`` vector of that plot, so the
   next ``dc`` took "0.9" for a second source. The deck now copies the parameter with ``set vtop = $&vdd``
   before any analysis.

Forcing source on a misspelt inner node
   A source on ``xcell.qq`` made a new net without a warning, and the cell sat at its metastable point
   (0.614 V on both nodes). The post script now checks that the forced node follows its source and that the
   other node swings.

Stale plot after a failed sweep
   A failed sweep left the previous plot current, so ``wrdata`` wrote the first sweep's data under the second
   name. The same forced-node check catches it, with a check that the sweep covers 0 to VDD.

N-curve regions split at VDD/2
   With WLB = 0 the read N-curve's metastable point sits at about 0.62 V and its peak at 0.41 V at tt, so a
   split at VDD/2 could cut the peak off. The regions are now set by which storage node stands higher.

Periphery and timing
--------------------

Decode delay too long at the slow corner
   The first delay chain (four inverters at L = 1 um) put WLEN 3.9 ns after CLK rise at ss, 0.9 V, 0 C, against
   a budget of 2.5 ns. Long-channel devices have a lower threshold and slow down less at low supply than the
   logic around them. The chain now uses L = 0.75 um: 2.9 ns at ss and 1.2 ns at ff, 1.32 V, 85 C, both above
   the 0.54 ns clock-to-output of ctrl plus the predecoder.

Sense amplifier never fired after the timing rework
   With a symmetric delay chain and SAE ended by the chain's falling edge, SAE pulsed for 0.1 ns and the
   amplifier never decided. The chain is now asymmetric (its falling edge sets when precharge turns on) and
   SAE ends when PRE_N falls.

No SAE in a split read
   SAE was gated by PRE_N so that it ends once precharge is on, but precharge stays on through a split read,
   so the trim bench's calibration read found no SAE edge. TS now bypasses that gate (``timing``, MPSA3 and
   MNSA3), and the timing bench's row ``split_read_sae`` holds SAE high in a split read.

Write time over 4.5 ns with a longer decode chain
   With the decode chain at L = 0.93 um the write time at ss, 0.9 V, 85 C was 4.58 ns. A larger WLEN driver
   and a stronger bitline pull-up each gained 0.05 ns or less. The chain went back to L = 0.88 um (4.41 ns in
   readwrite, 4.48 ns in the timing bench), which leaves the decode delay at 0.98 ns at ff, 1.32 V, 0 C, below
   the project's 1.0 ns line (listed in ``signoff/pending``).

Decode delay at the fast crossing, two more attempts
   Three attempts in all have tried to bring the decode delay at ff, 1.32 V, 0 C up to the 1.0 ns line without
   passing 4.5 ns of write time at ss, 0.9 V, 85 C (the first is the entry above). A row driver with 1.5 times
   the word-line pull-up and NAND width left the write time at 4.44 ns, so the write is limited by the cell and
   not by the word line. An RC stage (an rhigh resistor into a 2.5 um cap_cmim) in the CKD chain added 0.36 ns
   at ff, 1.32 V, 0 C but 1.10 ns at ss, 0.9 V, 85 C, because the inverters that drive and read its slow edge
   spread as much as the chain does (ratio 3.05 against 3.2 for the chain). Both ran on the timing bench at
   the two crossings (schematic). The case stays in ``signoff/pending`` with 0.99 ns.

SAE after the word line nearly lost
   The lighter SAE load of the new sense amplifier brought SAE to within 0.11 ns of the word line's fall at ff,
   1.32 V, 0 C. The word-line tail now uses L = 0.4 um (0.16 ns).

Power split read its own "errors = 0" line as a simulator error
   ``sram16x16/powersplit.py`` matched "error" anywhere in the power bench's log. It now matches the word
   alone, with a test on that log.

Whole macro
-----------

Every read wrong: the macro's supply was a separate net
   The first whole-macro run read 8 wrong bits in every cycle, and every inner node sat near 0.53 V. The bench
   called its supply node VDD, the same as the ``vdd`` parameter that signoff sets. ngspice's parameter
   expansion then turned the port VDD three subcircuit levels down into a net called ``{vdd}``, which nothing
   drove. The benches now call the supply node SUPPLY.

Operating point stuck in gmin stepping
   With ngspice's default sparse solver the operating point of the whole macro (about 4,800 devices) was still
   in dynamic gmin stepping after 3.5 minutes. With KLU (``klu`` in the configuration's options) it finishes in
   under two minutes.

Sense amplifier loaded the bitlines
   The first sense amplifier had 4.8 um2 latch devices whose nodes sit on the bitlines through the isolation
   while SAE is low, adding about 100 fF to each 20 fF bitline. Every access swings the bitlines fully, so the
   supply current at 20 MHz and the read time grew about five times over the plan. The second cut keeps the
   amplifier's load on each bitline under 10 fF.

Sense amplifier kick could reach the selected cell
   The second-cut sense amplifier has its input pair on the bitlines, and SAE's rising edge couples into them.
   With SAE started at CLK fall, the word line was still falling, so the kick could reach the cell being read, and
   precharge could start before the latch had decided. SAE now waits for the word line's tail (NAND of CKB,
   the decode delay, the read decode and WLT's complement), and precharge and equalize wait for a second tail
   after it. The timing bench holds both orders at every corner (``sae_after_word_line``,
   ``precharge_after_sae``).

March X stopped on "timestep too small" with gear
   Gear at reltol = 1e-3 with a largest step of 0.5 ns matched the capped reference on readwrite at tt and ff,
   1.32 V, and on March X at tt, 0.9 V and ff, 1.32 V, but on the landed design it stopped at fs, 0.9 V (a node
   of ctrl, 257 ns) and ss, 1.32 V (the TSPLIT pin, 466 ns) in CI. March X and reset went back to the step
   capped at 0.1 ns with reltol = 1e-3.

Sense amplifier and trim
------------------------

Tail switched with the isolation
   The rails still fed the sense nodes while the tail ran, so the latch decided wrongly at a 10 mV split. The
   tail now follows the isolation through an inverter chain.

Varactor trim spread 2.5 times over the corners
   The step ran from 8 mV a code at ff to 2.6 mV at ss. It followed the latch overdrive, and the varactors left
   inversion when the sense nodes fell below the threshold at 0.9 V. The trim became a charge kick, whose step
   scales with VDD alone (1.5 times over the corners).

Uneven varactor drive
   The TA legs were driven through an inverter and the TB legs straight from the pin, a systematic offset of
   15 mV. Both sides are now buffered alike.

Kick at the same time as the tail
   The 8-unit leg lost part of its kick, so the step from code 7 to 8 was 3.3 mV instead of 12 mV. A stronger
   SAE buffer inside trim and a longer tail delay put the kick ahead of the tail.

Fingered legs not binary
   One device with ng = 2^k has more overlap per unit width at one finger than at eight, and the carry step
   vanished. Each leg is now made of separate unit instances.

Idle kick lines floating
   Two-transistor kick drivers left idle lines floating, and the SAE buffer's edge bumped each by an amount that
   depends on its size (code 7 gave -0.68 mV instead of -1.9 mV). Full NAND drivers now hold idle lines at VDD.

Latch stalled at ss, 0.9 V, 0 C
   With the PMOS pair at half the NMOS width and a strong tail, both sense nodes sat at 0.375 V with every device
   near threshold, and the decision came after SAE fell. The PMOS pair is now as wide as the NMOS pair, at
   L = 0.2 um.

Tail delay too slow at ss
   Long-channel delay stages put the tail 0.9 ns after SAE. Short-channel stages replaced them.

Skewed output inverters too slow
   Output inverters with a weak PMOS missed the SAE window at ss. Normal-ratio inverters replaced them. The
   output latch's set and reset stacks overpower its keeper, so the final decision wins while SAE is high.

Equalizer shorted the split on the tester's path
   With the trim bench on the real precharge cell and the first cut's timing, only 0.42 to 0.53 of the rail
   split reached the amplifier's tail at the five corners, so one step at the rails was 7 to 8.8 mV and a
   sample at ff had no code within +/-4 mV. Equalize now stays off in a split read.

History between split reads of the whole macro
   Reading code 7 on every column in a row at tt, the first cut's amplifier and output latch returned the
   previous Q for reads within a few millivolts of the threshold (for example Q = 0 at +2 and +3 mV after a
   read at -4 mV). Near the threshold OUT and OUTB sat at about 0.53 V for about 1 ns and Q glitched and
   returned. The amplifier must resolve fully and restore its nodes within SAE; until a cut does,
   ``make split-read`` can pulse RST_N before each read (``--clear``). On the landed timing block, whose split
   read keeps equalize off and ends SAE with the delayed clock, the plain run found code 7 on every column
   with the offset between 0 and +1 mV (``doc/runs.rst``).

A recovered singular matrix stopped a trim sample
   In CI one trim sample at tt stopped on ngspice's "Warning: singular matrix" at an off PMOS stack of the
   timing block during the operating point, although gmin stepping then converged. The session now fails on
   "no convergence", "aborted", errors and "timestep too small", and passes that warning; the sample then gave
   a trimmed offset within 4 mV (``signoff sim signoff/sram16x16.toml trim --corner tt --samples 7``).

Far trim steps uneven at fs
   On the final timing block, ``make sense-steps`` at fs, 0.9 V, 0 C steps from code 0 to 1 by 13.44 mV and
   from 11 to 12 by 0.78 mV, against 3.75 to 6.41 mV before the SAE driver's last change. The steps from code
   6 to 9 are 4.5 to 7.5 mV, and the trim bench still left at most 3.02 mV at fs in CI. The cause was not
   looked into; the far codes' kick landing late against the tail, as at ss, is the likely one. No fix is made
   in this sense path, whose kick the next sense column replaces (``trim_gap_budget`` in ``signoff/pending``).

Control logic and flow
----------------------

Registers undriven after mapping
   Yosys ``check -assert`` reported RA, RD, WR and TS undriven after ``dfflibmap``, because the kit cells were
   unknown black boxes. The synthesis script reads the Liberty with ``read_liberty -lib`` first.

Kit cells failed to load in ngspice
   The kit's standard cells need ``psp103_nqs.osdi`` as well as ``psp103.osdi``. Both are loaded.

Icarus could not compile the kit's cell models
   Icarus refuses ``ifnone`` with an edge-sensitive path. The gate-level run uses cells that Yosys rebuilds
   from their Liberty functions (``build/ctrl/ctrl_gl.v``).

Flow stopped in the power grid
   The stock flow stopped with PDN-0185 (core too narrow for the TopMetal1 straps) at 25% utilisation. The flow
   configuration sets the die and core areas for a 70 um core.

Kit cells missing from a netlist
   signoff reported ``unknown subckt sg13g2_nor2b_1`` when ctrl was listed with ``netlist =``, because it
   supplies kit cells only to ``schematic =`` netlists and decks. ctrl is part of the top cell's schematic.

Swapped address bits invisible at the pins
   Swapping two address bits only renumbers the rows, so a write-then-read check at the pins can't see it. The
   logic bench checks RA, RD, WR and TS against the address and operation taken in every cycle.

Read-after-write glitch on RD
   With the operation decoded after the CE, WE and TSPLIT registers, RD could glitch high when a write was
   followed by a split read. The seven registers now hold A, RD, WR and TS, decoded before the clock edge.

Supply current
--------------

Supply current three times the limit
   ``signoff sim signoff/sram16x16.toml power --corner tt`` (tt, 1.2 V, 20 MHz, alternating read and write of
   checkerboard words, schematic with estimated wire loads) measured 123 uA with the first sense amplifier and
   93.1 uA with the second cut, against 30 uA. A scratch copy of that run's deck with each block on its own
   supply source (its generator is not committed, so this breakdown can't be rerun from the project) gave, for the second cut: sense amplifiers 55.1 uA, timing 12.9, bitline precharge rails 8.5, ctrl 4.5,
   trim 4.2, output latches 3.1, write drivers 2.6, row decoder 2.1 and array 0.1 uA. The plan's budget gave
   the sense amplifiers, trim and output latches 2.5 uA together. The cause is the double-tail sense amplifier:
   both first-stage nodes (about 57 fF each, mostly the 3.2 um2 second-stage inputs) fall and are restored in
   every read, one output (about 50 fF) swings, and the latch supply switch turned on with SAE while the tail
   waited for the trim kick, so current ran from the supply through the latch into the still-on reset devices
   for the whole tail delay. A scratch deck of one sense column (not committed) drew 318 fC a read at tt, 1.2 V.

   Attempts, each a power run at tt, 1.2 V and a trim run at tt and ss with 8 mismatch samples:

   1. Second cut of the sense amplifier, with its input pair on the bitlines (recorded above): 123 to 93.1 uA.
   2. Smaller second stage (reset devices 1.5/0.4 um, latch PMOS 2/0.4 um, supply switch 2 um): 65.2 uA, but
      the raw offset rose to 21.9 mV and the trimmed offset to 2.55 mV on 16 samples. With the supply switch
      also delayed (attempt 3) it gave 61.5 uA and a trimmed offset of 3.08 mV against 4 mV, too close to the
      limit for 40 samples at five corners, and the range of +/-30 mV would be near its end at ff, whose raw
      sigma is the largest. Not kept.
   3. Supply switch turned on by the delayed tail enable, through an inverter of 0.3 um devices, so no current path
      exists while both first-stage nodes are high: 84.0 uA, with raw and trimmed offsets as before (trimmed
      at most 2.20 mV on 16 samples). Kept. The split bench then gave the sense amplifiers 45.8 uA.

   Meeting 30 uA needs a sense amplifier of about a tenth of this energy a read and a timing block with far
   fewer switched nodes.

New sense path out of reach of its budget
   The timing block, write drivers and precharge were cut to their budgets (``make power-split``), and three
   new sense paths were tried against 50 fC a read a column for the amplifier, 1.9 fC for the trim and 9 fC for
   the output latch. Each was measured on the schematic with ``benches/sa_energy.sp`` at tt, 1.2 V and with the
   production trim on a split-read column.

   1. StrongARM latch on the bitlines, static varactor trim on the latch nodes: 46 fC a read, but a raw offset
      sigma of about 20 mV. With the bitlines at VDD the input pair sits at the edge of triode once the latch
      NMOS conduct, so their mismatch passes almost undivided. Larger latch devices gave 9 to 11 mV at 61 fC.
   2. Lean double-tail latch (1.6/0.8 um pair), the same varactor trim on the first-stage drains: 61 fC, trim
      9.1 fC, output latch 22 fC when Q changes; raw sigma 12.2 mV at tt and 8.5 mV at ss on 12 samples; step
      spread 2.88 times, range +/-17 mV at ss. The whole macro with this sense path and the new timing block
      drew 32.32 uA at tt, 1.2 V with every bit read back right, the best figure measured, but a range of
      +/-17 mV against a raw sigma of 8.5 mV leaves about two of 40 samples at ss without a code, so
      ``sa_offset_trimmed`` would fail.
   3. Double-tail latch with a trim pair (4/0.8 um input pair, 0.6/1.3 um trim pair) and a charge kick of
      off-state overlap units onto the trim pair's gates: step spread 1.54 times, range at least +/-31.5 mV, but
      one of 40 samples at ff, 1.32 V, 85 C above the range, 150 fC a read for the amplifier and 23.9 fC for the
      trim, raw sigma 17.1 mV at tt, and SAE to Q 2.55 ns at ss, 0.9 V. A second stage of four times the area
      gave 8.6 mV of sigma around a mean of +13.9 mV, so a systematic imbalance in the second stage (possibly
      the output latch loading OUT and OUTB unevenly) sets much of the raw offset and is the next thing to
      find.

   The first cut's sense amplifier and trim stay, because only they keep ``sa_offset_trimmed`` at every
   corner: 282 fC a read and 26.6 fC for the trim at tt, 1.2 V (``signoff sim signoff/sram16x16.toml sa_energy
   --corner tt --at vdd=1.2``). With them and the new timing block, write path and precharge, the power bench
   gives 75.9 uA with every bit read back right (``signoff sim signoff/sram16x16.toml power --corner tt``). ``supply_current`` stays unmet and listed in ``signoff/pending`` with the best figure
   of 32.32 uA from attempt 2.

Model
-----

Word line glitch in the model's block run
   The first read-path block run of the model bench changed the predecoded lines at CLK fall, while WLEN was
   still high, so the row to be read next rose for about 0.3 ns onto the bitline that the previous read had
   emptied and flipped its cell. The second read then returned the first read's value and the Q-fall measure
   found no edge. In the macro the address registers change at CLK rise, long after the word line is off. The
   block run now changes the predecoded lines 0.3 ns after CLK rise, as the registers do.

Drawn core
----------

Whole-macro benches ran the schematic leaves
   With ``layout`` keys on bitcell, sa and trim, readwrite gave exactly the schematic's figures, because a
   listed parent (sram16x16, which the rows name) is simulated with its children's schematics. The macro's
   ``netlist`` is now the flat macro with the three drawn cells as signoff extracts them
   (``scripts/drawn_netlist.py``, ``make macro``), named as signoff names a flat netlist
   (``xarray_xr0c0_q``). Shorted dummies are left out and identical parallel fingers merged with ``m``, which
   took the macro from 5,046 to 4,182 devices (schematic 4,022).

Trim legs as fingered devices
   Legs drawn as one device with ng = 1, 2, 4 and 8 lost coupling per unit as ng grew (0.682 fC a unit at one
   finger, 0.476 fC at eight, tt, 1.2 V), because the kit's model divides its fringe term by ng. Code 15 reached
   only -23.7 mV at sf and the carry went backwards by 1.25 to 1.44 LSB. Each leg is now m unit devices, as
   Magic extracts the drawn fingers.

Trim kick late on the drawn cell
   The shields beside the drawn kick lines put 4.5 to 11 fF on each K line and 8.7 fF on KICK, and the
   schematic's 0.6 um switches and 1 um KICK driver charged them after the amplifier had decided: on the
   extracted trim the codes ran only from -6.2 to -22.3 mV at tt. The unit grew to 0.7 um, the KICK driver to
   two 1 um fingers and the SAEN inverter to 1.0/0.6 um, and the kick lines were shortened (3.6 to 7.6 fF).

Code 7 to 8 reversed at ss when the tail turns on
   With one switch size for every leg, the 8-unit leg's line lagged the others, and the kick step from code 7
   to 8 was -10.48 mV at ss when SAED crossed VDD/2 (row ``trim_kick_monotonic`` of ``signoff/trim.toml``).
   The switches are now sized to their legs (0.4, 0.6, 1.0 and 2.0 um). That left 0.15 mV of order at ss,
   where KICK reached only 0.74 V when the tail turned on; the KICK driver became two 2 um fingers and the
   SAEN inverter's NMOS 1.0 um (7.52 mV at ss).

Far trim steps over 8 mV at ss
   With the stronger KICK driver the steps far from the middle grew at ss, 0.9 V, 0 C: 8.44 mV from code 0 to
   1 and 8.13 mV from 2 to 3, against the plan's 8 mV gap budget (``make sense-steps``, ``doc/runs.rst``).
   Within +/-20 mV of the middle every step is 7.19 mV or less. KICK driver fingers of 1.5 um made it worse
   (8.75 mV from code 0 to 1 at ss, the middle at +6.4 mV and code 0 at +59.9 mV; ``trim_kick_monotonic``
   4.55 mV), and 2.5 um fingers don't fit the cell's column (DRC and LVS fail). The far steps follow the first
   stage's gain at +30 to +60 mV from balance, not the kick's edge, so the next step would be legs scaled for
   that gain. The gap stays in ``signoff/pending`` with its figure.

Decision after precharge with the drawn sense columns
   The drawn sa and trim load SAE with 22.1 to 24.4 fF a column against 8.2 to 10.7 fF on the schematic, most of
   it the SAE wire along cells 49 to 64 um tall, and the extracted amplifier decides about 1.1 ns later after
   SAE. The timing bench's ``sense_decision_before_precharge`` fell to -1.06 ns at ss, 0.9 V. The SAE driver
   grew to 6/3 um, the stage that drives its gates to 0.6 and 0.9 um, and the pull-up that turns precharge on
   became a weak 0.15/0.75 um device (0.57 ns of margin at worst, SAE ending 8.09 ns after CLK fall at ss,
   0.9 V against 9 ns). A longer precharge chain gave the same margin but slowed the decode by 0.4 ns at ss.

Write time over budget at ss, 0.9 V, 85 C
   With the drawn cells the timing bench wrote the cell in 4.502 ns at ss, 0.9 V, 85 C against the 4.5 ns
   budget, and SAE ended 8.95 ns after CLK fall against 9 ns. The write drivers were enabled from the delay
   chain's second stage, which through the three-high gate and the 45 fF WDE net came 0.08 ns after WLEN, so
   the bitline was still falling (half-way at 4.16 ns) when the word line opened. PRE_N now gates the drivers
   in place of that stage, so they drive the bitlines as soon as precharge is off and the bitline is down
   before the word line rises (WDE at 2.08 ns). The stage lost two gates of load, which shortened the decode
   delay to 0.97 ns at ff, 1.32 V, 0 C, so its PMOS grew from 0.88 to 1.0 um long (1.03 ns). The pull-up that
   ends SAE in a read (MPSA3, in series with MPSA2) grew to 1.2 um. At the eight crossings the write time is
   now at most 4.18 ns and SAE ends at most 8.88 ns after CLK fall (ss, 0.9 V, 85 C)
   (``doc/runs.rst``, Periphery at the crossings).

Split reads undecided after the SAE stage was widened
   A first repair also widened MPSA2 to 1.2 um and the SAE driver's NMOS to 4.5 um, which ended SAE 0.4 ns
   earlier in a read. Both load SAEB, which in a split read falls through the minimum-width device on the
   delayed clock, so the split read's SAE rose 0.25 ns later and ended 0.3 ns earlier, and the amplifier had
   1.86 ns in place of 2.44 ns to decide from a small split at ss. In CI 4 of 200 trim samples failed (ss
   samples 23 and 26, fs samples 3 and 9: reads that voted 1 at -4 mV and 0 at +4 mV, or no code in range),
   and ``trim_fixed_code`` rose to 13.6 mV. MPSA2 went back to 0.6 um and the driver's NMOS to 3 um, which
   gives the split read its former edges within 13 ps, and those samples trim to 0.1 to 1.5 mV again. The
   timing bench has no row on the time from the tail's turn-on to the end of SAE in a split read.

Far codes without their kick at ss
   On ss sample 23 the trim bench finds code 0 at -0.83 mV while codes 7 and 8 sit at -1.47 and -6.19 mV,
   although code 0 sits at +54.1 mV without mismatch (``make sense-steps``). The likely cause, not yet shown
   by a waveform, is that at ss the kick of all four legs (23 units on KICK) arrives after that sample's
   amplifier has decided. The production procedure then picks code 0, which is right on the split read, but
   a normal read's faster SAE edge may restore the kick and leave that die about 50 mV off. Not fixed: it needs the kick's arrival against the
   tail held for every code over mismatch, and a check of the code found on the split read in a normal
   read.
