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
