Design review
=============

The plan of sram16x16 was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. A second reading of the plan added cases C1 to
C4. The table keeps each case, how severe it is, what was done about it, and the test or run that covers it.
Where a test is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A write fires no SAE. If precharge waited for SAE, the written bitlines would float at full swing into the
       next read, whose cell then sees one bitline at 0 V with both access devices on and flips.
     - breaks function
     - ``timing`` turns precharge and equalize on from the word line's own fall (WLEN delayed through a tail
       longer than the row driver) in every kind of cycle. SAE fires only in reads and split reads.
     - ``march`` at every corner. ``readwrite`` checks Q at the end of every cycle, so Q after a write must
       still hold the previous read.
   * - R2
     - An SAE with no falling edge leaves a sense node at 0 V, which splits the bitline by history at the next
       access.
     - costs margin
     - SAE is a pulse that starts at CLK fall and ends inside the low phase while precharge is on. The read that
       is timed follows a read of the inverse word.
     - ``readwrite`` and ``march`` print ``bl_split_at_wlen_mv``, held to 10 mV by the project's rows
       ``readwrite_bitline_history`` (tt) and ``march_bitline_history`` (every corner, 0.9 and 1.32 V).
   * - R3
     - A cell bench with WLB at VDD measures a 6T cell and reads tens of mV high at sf and 85 C.
     - blocks rows
     - ``butterfly``, ``write_trip`` and ``ncurve`` drive WL = VDD and WLB = 0. ``standby`` drives WL = 0 and
       WLB = VDD.
     - ``make margins-r3`` at sf: read SNM 171.3 mV with WLB = 0 against 207.5 mV with WLB = VDD (schematic).
   * - R4
     - A March X run of 15,000 timepoints at 0.11 to 0.15 s each passes signoff's 30-minute run limit and puts
       CI far past its aim.
     - blocks a row
     - Inputs change at CLK fall, no tstep caps the step, only the nodes read are saved, and ctrl keeps seven
       flip-flops. The March bench's time follows from a measured run.
     - ``readwrite`` and ``march`` print ``timepoints``. March runs took 31 to 37 minutes at 0.9 V (about
       22,400 timepoints) and 35 to 42 at 1.32 V (about 23,800) beside six to nine other runs on 8 cores, so
       the bench's limit is 70 minutes; in CI they took 38 to 47 minutes. ``readwrite`` at tt took 10
       minutes (5,200 timepoints). CI's time (87 minutes) is in the README.
   * - R5
     - One kit flip-flop for each data bit costs about 0.7 pJ a cycle and breaks the supply-current limit.
     - blocks a row
     - D is held by a latch in each column, transparent while DCK is low. ctrl has seven flip-flops.
     - ``power`` at tt, 1.2 V: 84.0 uA against 30, unmet and listed in ``signoff/pending``. The flip-flops of
       ctrl take 4.5 uA; the sense amplifiers take most of the rest (``doc/failures.rst``).
   * - R6
     - A current-ratio trim's step follows the latch overdrive, which spreads 2.8 times over the corners, so one
       corner runs out of range or leaves too large a residual.
     - blocks a row
     - Raw offset sigma at most 6 mV, a range of at least +/-27 mV, a step of at most 7 mV, a step spread of at
       most 1.6 times, a symmetric range of +/-7.5 steps, and a trim whose step tracks.
     - ``make sense-steps`` (step and range at all 16 codes at every corner) and the row ``sa_offset_trimmed``.
   * - R7
     - A trim procedure that raises an error on dies that can be trimmed: an offset just past the range, or a
       step error at the 7 to 8 carry.
     - costs yield
     - The procedure brackets zero between reads at a small positive and negative split and picks the code
       with the smallest residual. It stops only on a garbled read or where no code brackets zero.
     - ``tests/test_trim.py`` on a synthetic tester.
   * - R8
     - At the process specification's off-current limits a read-stable cell leaks 1.2 to 2 uA for the array.
     - blocks a row unless the models leak less
     - The off-current sweep came first (``make offcurrent``). The cell uses L = 0.18 um on its four PMOS
       devices, which lowers their leakage by about a third at ff and 85 C, and a 0.5 um pull-down.
     - ``make offcurrent`` and the row ``standby_current``.
   * - R9
     - A cell that nothing set starts at VDD/2 and draws a crowbar current, which the power and standby
       figures would count.
     - false misses or passes
     - Every bench that holds the array sets each storage node with ``.ic`` and prints ``start_split``, the
       smallest \|V(Q) - V(QB)\| at the first timepoint over VDD.
     - The project's rows ``*_start_split`` (at least 0.8) on ``readwrite``, ``march``, ``power`` and
       ``standby``.
   * - R10
     - 50 samples estimate mu/sigma with about 10% error, and a flipped sample could drop out of the statistic.
     - risks a false pass
     - Design to mu/sigma of at least 6.6 on 300 samples. The critical currents are extremes over their
       region, at or below zero for a flipped cell.
     - ``make margins-ncurve300`` at sf and fs.
   * - R11
     - Both storage nodes past VDD/2 within 3.0 ns of CLK rise can't hold with the decode delay.
     - costs margin on paper
     - The budget is 4.5 ns.
     - ``readwrite`` prints ``write_time_ns``, held to 4.5 ns at tt by the project's row
       ``readwrite_write_time``; ``make readwrite-corners`` runs it at ss and ff (``doc/runs.rst``).
   * - R12
     - Address registers that reset does not clear leave RA unknown.
     - fails logic_reset
     - Every register of ctrl is cleared. The operation registers clear at once, the address registers at
       the next rising CLK edge with RST_N low (see C4).
     - ``logic_reset``.
   * - C1
     - The column latch reopening at CLK fall while the word line and WDE are still falling lets the next D
       reach the row just written.
     - breaks function
     - DCK is CLK or the word line tail, so the latch stays closed until the word line and the write drivers
       are off.
     - ``readwrite`` and ``march`` change D for the next write 1.5 ns after the rising edge of the cycle before
       it. ``march`` ends with back-to-back writes of inverse words at every corner.
   * - C2
     - A die has one trim code while the battery sags. A capacitive correction scales with VDD while a
       threshold offset does not, so a code found at 1.32 V can leave 5.7 mV at 0.9 V.
     - fails dies in use
     - Still open. The trim's step is a charge kick that scales with VDD, so it shares this weakness. The trim
       bench finds a code at each corner's own supply, as the locked row is written. ``python3 -m
       sram16x16.trimbench --sag`` holds the code found and measures the offset again at 0.9 and 1.32 V, but no
       bench, row or recorded run uses it yet, and none holds the code over temperature.
     - Listed in ``signoff/pending`` as ``trim_fixed_code``.
   * - C3
     - A 7 mV step and a 0.5 LSB carry error allow a 10.5 mV gap between adjacent codes and a 5.25 mV residual.
     - fails dies
     - The largest gap between adjacent codes, carry error included, is budgeted at 8 mV. The measured largest
       gap is 5.94 mV (ss), the carry error at most 0.39 LSB (fs).
     - ``make sense-steps`` (``doc/runs.rst``).
   * - C4
     - Reset during an access clears the address while the word line enable is still up, so word line 0
       pulses with another row's data on the bitlines.
     - corrupts unaddressed words
     - RST_N clears RD, WR and TS at once. The address registers clear only at a rising CLK edge taken with
       RST_N low, when no word line can rise. RST_N must be held low across one rising CLK edge.
     - ``logic_bench`` (reset during a write, read, split read and idle cycle, every word checked) and, on
       the transistor macro, the ``reset`` bench with the project's row ``reset_during_access`` at tt, ss
       and ff (reset during a write and during a read, every unaddressed word read back).

Review of the first cut
-----------------------

The first cut, every block as transistors with every row and its bench, was read as netlists, benches and
waveforms, and parts of it were run again apart from the project. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In a split read no word line rises, so the equalizer turned on at CLK fall, before SAE, and shorted about
       half of the forced split (a 4 mV split at the rails was 1.90 mV at the amplifier at tt, 1.2 V). The trim
       bench's column had no equalizer, so its offset was measured on a circuit that the tester never sees.
     - breaks production trim
     - ``timing`` keeps EQ_N high while TS is high, and SAE fires in a split read although precharge stays
       on. The trim bench drives one column through the real precharge cell with the timing block as
       transistors and prints ``split_ratio``.
     - Rows ``split_read_equalize_off``, ``split_read_precharge_on`` and ``split_read_sae`` on the timing bench;
       ``trim_split_ratio`` (at least 0.9) and ``sa_offset_trimmed`` on the trim bench; ``make split-read``
       (the whole macro from its pins, ``doc/runs.rst``).
   * - S2
     - Supply current 84.0 uA against 30 at tt, 1.2 V, 20 MHz. The sense amplifier took 283 fC a read a
       column and the timing block 11 to 13 uA.
     - blocks supply_current
     - A new sense path and a timing block with light column nets, DCK clocked only in writes
       (``doc/failures.rst``, Supply current).
     - ``power`` at tt, 1.2 V; ``make power-split`` prints each block's current against its budget.
   * - S3
     - The timing bench loaded SAE with 3 fF a column against 8.2 to 10.6 fF measured, and timed the SAE pin,
       not the amplifier's decision.
     - costs margin at a crossing
     - ``benches/gate_loads.sp`` measures the gate load of every net that timing drives. The timing bench
       holds ctrl, one row and one column with its 16 cells, and loads the other nets from those figures,
       which ``spice/gate_loads.sp`` now holds as measured on the drawn bitcell, sa and trim.
     - Row ``sense_decision_before_precharge`` (at least 0.3 ns); the timing bench at the crossings
       (``doc/runs.rst``).
   * - S4
     - March X read words of all 0 or all 1, so only 4 of its 50 reads changed Q, and a read that never
       fires passed.
     - lets a read fault through
     - A row-stripe background (even rows 0xFFFF, odd rows 0x0000 for March X's 0), so every read changes Q;
       the back-to-back inverse writes stay.
     - ``march`` at every corner; ``tests/test_benches.py`` checks that no read of the sequence leaves Q as it
       was.
   * - S5
     - Trim legs of single devices of odd widths, a few tenths of a fF each, with 4.1 um in place of 8 x 0.5.
     - costs the carry budget once drawn
     - Legs of 1, 2, 4 and 8 identical unit devices (0.7/0.13 um) in one orientation, drawn as two strips of
       15 units with a dummy at each end, the kick lines between grounded shields, each leg's switch sized to
       its leg (``layout/trim.tcl``).
     - ``make sense-steps`` on the extracted sa and trim (``doc/runs.rst``); row ``trim_kick_monotonic`` of
       ``signoff/trim.toml`` (DRC, LVS and the kick's order when the amplifier's tail turns on).
   * - S6
     - ``.tran 0.1n`` capped every step, so March X took 30 to 34 CPU-minutes and CI 87 minutes.
     - breaks the CI aim
     - Step settings chosen from a measured comparison at tt and ff, 1.32 V (``doc/runs.rst``, Step
       settings). readwrite runs at reltol = 1e-4 with a 2 ns step limit. Gear with a 0.5 ns limit failed
       to converge at two corners of March X, and the trapezoidal rule rings on the bitlines above a 0.15 ns
       step at ff, 1.32 V, so March X and reset run the trapezoidal rule with a 0.15 ns largest step and
       looser absolute tolerances. A March run still takes 26 to 28 CPU-minutes, above the aim of 25,
       because evaluating the 4,182 devices sets it, and CI took 63 minutes on 8 cores, above the aim of 60.
     - ``make step-compare``; CI's time in the README.
   * - S7
     - One code a die: a code found at one supply was not held over supply and temperature.
     - fails dies in use if it drifts
     - The ``trim_fixed`` bench finds each sample's code at 1.2 V and 25 C with the production procedure and
       holds it at 0.9 and 1.32 V and at 0 and 85 C.
     - Row ``trim_fixed_code`` at every process corner, 4 samples each; ``make trim-fixed`` with 10. Unmet,
       worst at ss, 0.9 V, 0 C; CI's 4 samples a corner give 6.08 mV at ff, 1.32 V, 85 C (extracted sa and
       trim), not a bound; listed in ``signoff/pending``.
   * - S8
     - ``make readwrite`` gave no plain verdict and no waveform, the trim's command-line entries accepted
       anything, and the documents named a make target that did not exist.
     - costs users
     - ``make readwrite`` ends with one PASS or FAIL line and writes ``build/readwrite/readwrite.png``.
       ``python3 -m sram16x16.trim`` is the tester's entry and refuses bad arguments with exit 2;
       ``python3 -m sram16x16.trimbench`` names the missing environment.
     - ``tests/test_readwrite_result.py``, ``tests/test_trim_cli.py``; a clean clone with an empty HOME in
       CI.
   * - S9
     - Near zero split a comparator's decision is random, and the procedure stopped a die on one
       non-monotonic read.
     - costs yield on the tester
     - The procedure reads every code at zero split, then the codes next to each change at +/-4 mV, votes
       three reads where a read comes out backwards, and ranks the candidates on a falling split of eight
       levels.
     - ``tests/test_trim_noise.py``: a synthetic tester with Gaussian read noise prints the share of dies
       stopped and left above 4 mV.

Review of the new sense path
----------------------------

A StrongARM latch on the bitlines with a static varactor trim on its latch nodes was proposed to bring the
sense amplifier to 50 fC a read. A reviewer who had only the specification, the plan and the description
worked cases through it on a schematic of the described sizes. Two later cuts (``doc/failures.rst``, Supply
current) answered some findings, but neither kept ``sa_offset_trimmed``, so the first cut's sense amplifier
and trim stay and the findings below remain open for the next sense path.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A varactor unit changes with the latch node's voltage and its trim line, so the step was 6.7 mV at
       ss, 0.9 V, 0 C, 11.4 mV at tt, 1.2 V and 14.2 mV at ff, 1.32 V, 85 C, a spread of 2.1 times. A step of
       at most 7 mV and a range of at least +/-27 mV can hold together only with a spread of at most 1.94.
     - breaks a limit
     - A unit whose value does not depend on voltage, or a trim whose shift tracks the offset it corrects.
       The third attempt used off-state overlap units with a charge kick and reached 1.54 times.
     - ``make sense-steps`` at every corner.
   * - N2
     - SAE to Q at ss, 0.9 V, 0 C was 1.87 ns against the 1.5 ns budget, with a 0.3/0.5 um tail.
     - breaks a budget
     - A shorter, wider tail (1.2/0.13 um gave 1.24 ns). The kept first cut gives 1.39 ns at tt, 1.2 V.
     - ``benches/sa_energy.sp`` (``sae_to_q_ns``) at ss; readwrite.
   * - N3
     - In a split read within about 1 mV of the trip point the latch had not resolved when SAE ended
       (regeneration time constant about 0.35 ns at ss, 0.9 V), so Q kept the previous read.
     - costs margin
     - A latch that resolves within SAE. The same history was seen on the first cut's amplifier in the
       whole-macro split read (``doc/failures.rst``).
     - ``make split-read``: reads near the threshold after reads of each sign.
   * - N4
     - Input gates on the bitlines add about 15% to the bitline capacitance, 4.1 fC a read a column from the
       precharge rails at tt, 1.2 V, and the amplifier with its trim drew 46 fC against the 33 fC estimated.
     - puts supply_current at risk
     - Give the input gates' charge its own budget line and measure the rails apart from VDD.
     - ``make power-split``.
   * - N5
     - Nothing in the described output latch cleared Q: RST_N only blocked the set stack, and in an idle
       cycle both its inputs are low.
     - breaks function
     - A clear device on RST_N. The kept output latch clears Q on RST_N.
     - ``reset`` bench (``reset_during_access``) and ``logic_bench``.

Checked and found sound by the reviewer: write and idle cycles fire no SAE; the order of the word line, SAE and
precharge at ss; kickback on a floating high bitline (246 mV at tt, 1.2 V, far from the write trip); headroom
at ss, 0.9 V, 0 C; no history through the reset nodes; about 2.7 fF of SAE load a column; the trim's mapping of
+/-7.5 steps. The reviewer did not run sf, fs or mismatch, and did not check the noise estimate.

Review of the second cut
------------------------

The second cut (the sense path on the tester's path, the crossings, and bitcell, sa and trim drawn and
extracted) was read as netlists, benches and waveforms, and parts of it were run again apart from the project.
The fixes below belong to the third cut's sense column, which the plan now carries. None is built yet, so each
case stands in ``signoff/pending`` under its number.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - In a read at ff, 1.32 V, 0 C both bitlines float between the word line's fall and precharge, and the
       input pair's gates kick them to -155 mV and then to VDD + 155 mV. At tt, 0.9 V the high bitline sags
       from 0.9 to 0.63 V during SAE, near the write trip, and only ``sae_after_word_line`` keeps it from the
       cell being read.
     - costs margin, disturbs unselected cells
     - A latch isolated from the bitlines by pass devices while it decides. Not built yet.
     - Rows on the lowest and highest BL and BLB from SAE rise to the next CLK rise in a read, at every corner
       and both supplies (not built yet, ``review_v1``).
   * - V2
     - Reading a 0 waits on a 0.15/0.5 um keeper PMOS in the output latch, so Q falls about 1 ns later than it
       rises and races the end of SAE. The model bench measures it: SAE to Q is 1.74 ns falling and 1.16 ns
       rising at tt, 1.2 V, and 4.20 and 2.82 ns at ss, 0.9 V, 0 C.
     - breaks function at a corner if the race is lost
     - An output latch whose nodes are both driven in both directions. Not built yet.
     - SAE to Q for a 0 and a 1 within 25% of each other and Q settled 0.3 ns before SAE ends, at every corner
       at 0.9 V (not built yet, ``review_v2``). The model bench prints ``sae_to_q_fall_ns`` and
       ``sae_to_q_rise_ns`` at every corner today.
   * - V3
     - In a read SAE fires from other gates than in a split read, which also fires it with precharge on, so
       the tester trims an offset taken with another SAE edge and input network than a read's.
     - costs yield on the tester
     - The split read floats its bitlines at the forced split and fires SAE from the read's own gates. Not
       built yet.
     - A bench that holds the code found on the split read against a normal read of a small split, 40 samples
       at ss and ff (not built yet, ``review_v3``; ``trim_far_codes_ss`` is one case of it). A code found on
       split reads fails the 4 mV limit in a normal read, where the bitlines float at SAE rise.
   * - V4
     - The drawn sa (3.84 x 64.42 um) and trim (7.50 x 49.24 um) take 616 um2 a column, 2.5 column pitches,
       so the 16 columns can't be placed under the array, and the wire loads still assume the 3.01 um pitch.
     - blocks the macro's assembly and ``supply_current``
     - The sense path drawn at the column's pitch, and wire loads from the drawn floorplan. Not built yet.
     - A unit test on each drawn cell's bounding box against its pitch; ``power`` on the extracted core (not
       built yet, ``review_v4``).
   * - V5
     - DCK closes the column's data latch after ctrl's registered WR, up to 1.12 ns after CLK rise at ss,
       0.9 V (``latch_close``), and the benches change D 1.5 ns after CLK rise, so no run shows a D launched on
       the same edge by an SoC's flip-flops.
     - breaks function in ordinary synchronous use
     - DCK gated by WE and CE taken from the pins through a latch transparent while CLK is low, for a hold of
       at most 0.3 ns. Not built yet. The datasheet gives the hold time that the present design needs.
     - ``make pin-timing`` measures D's setup and hold at ss and ff, 0.9 and 1.32 V (``doc/runs.rst``); the
       0.3 ns write is not built yet (``review_v5``).

Review of the sense path change
-------------------------------

The plan's change to a latch behind PMOS pass devices was given to one reviewer with the specification only.
Its fixes are in the plan and belong to the same third cut, so none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A kick that scales with VDD spends 1.47 times on the supply alone, which leaves about +/-4.6% for the
       unit and its divider over every other corner, and the trim bench left out the column's cells, whose
       leakage at ff and 85 C eats half of what the half step leaves within a nanosecond of float.
     - blocks the trim budgets, costs yield
     - A kick that leads the pass devices' closing by at least 0.25 ns and divides over the bitline, units of
       about 0.14 fF, the column's 16 cells in the trim bench, and 8 cells at 0 and 8 at 1 written first.
     - ``make sense-steps`` at every corner; the trim bench with the cells (not built yet, ``review_t1``).
   * - T2
     - TA carried all 15 switched units and TB only the 7.5 fixed ones, so the bitline loads and latch nodes
       differ by about 9%, an offset of one sign.
     - costs yield
     - 7.5 idle units beside the fixed ones, so both sides carry 15.
     - ``sa_bitline_load`` on BL and BLB; the mean offset without mismatch (not built yet, ``review_t2``).
   * - T3
     - The amplifier's energy left out the charge drawn back through the bitlines, and with the pass devices
       open in a write the latch node on the 0 side follows the driver down.
     - risks ``supply_current``
     - 45 fC a read a column budgeted, the pass devices closed in writes.
     - ``power`` and ``make power-split``, schematic and extracted (not built yet, ``review_t3``).
   * - T4
     - The same hold-time case as V5.
     - breaks function in ordinary synchronous use
     - As V5.
     - As V5.
   * - T5
     - The CI table summed to 285 CPU-minutes, not under 240.
     - blocks the CI aim
     - The table recounted to 222 CPU-minutes; about 20 reads a trim sample; March's budget measured on the
       new netlist.
     - CI's CPU by bench in ``doc/runs.rst`` (not built yet, ``review_t5``).
   * - T6
     - The row "decision before precharge" belongs to the double-tail amplifier and would fail with an isolated
       latch.
     - minor
     - Hold the pass devices closed before precharge and the decision made before they reopen.
     - Timing rows at every corner (not built yet, ``review_t6``).
