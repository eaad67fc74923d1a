# sram16x16

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM hard macro for IHP SG13G2, built from sg13_lv devices only. It holds sensor buffers in a medical patch SoC that runs from a sagging battery, so it writes and reads from 0.9 to 1.32 V and from 0 to 85 C at every process corner. The bit cell is the 8T transmission-gate cell, with an NMOS and a PMOS access device in parallel on each side, which gives a strong two-way write. Each column has its own latch sense amplifier with a 4-bit offset trim on pins. The clock's high phase accesses the array and its low phase precharges it.

```
        A[3:0] CE WE TSPLIT   CLK   RST_N                        D[15:0]
               |               |      |                              |
        +------v---------------v------v--+                           |
        | ctrl (SystemVerilog, kit cells) |  7 registers              |
        +--+------------+-----------------+                           |
        RA[3:0]         | RD WR TS                                    |
           |            v                                             |
   +-------v----+  +-----------+                                      |
   | rowdec     |  | timing    |--PRE_N EQ_N WDE SAE DCK----+         |
   | 2 predec   |<-|           |                            |         |
   | 16 rowdrv  |  +-----------+  WLEN                      |         |
   +--+---------+                                           |         |
      | WL[15:0], WLB[15:0]                                 |         |
   +--v---------------------------------------+             |         |
   | array: 16 x 16 bitcell                    |            |         |
   +--+----------------------------------------+            |         |
      | BL[c], BLB[c]                                       |         |
   +--v-----------------------------------------------------v---------v--+
   | column x16: precharge, wdrv (D latch), sa + trim, doutlat           |<-- TRIM[4c+3:4c], VPRE_T, VPRE_C
   +--+-------------------------------------------------------------------+
      v
   Q[15:0]
```

## Results

The bit cell, the sense amplifier and its trim are drawn in Magic and pass DRC and LVS; every simulation
that holds them takes them as extracted, and the rest of the macro as schematic with estimated wire loads.
Each figure names the run that made it; `doc/runs.rst` has the details.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Write and read back, 4 words at 50 MHz, 0.9 V (`readwrite_typical`) | 0 errors | 0 at tt and at the four crossings of ss and ff with 0.9 and 1.32 V, 0 and 85 C, drawn cells extracted | `make readwrite`; `signoff sim signoff/sram16x16.toml readwrite --corner C --at vdd=V --at temp=T` |
| March X, 16 words at 50 MHz (`march_x`), drawn cells extracted | 0 errors, every corner, 0.9 and 1.32 V | 0 errors at all five corners, 0.9 and 1.32 V | CI (`make test`) |
| Reset during a write and a read, unaddressed words read back (`reset_during_access`) | 0 errors | 0 at tt, ss and ff | CI (`make test`) |
| One trim code held over 0.9 to 1.32 V and 0 to 85 C (`trim_fixed_code`, project row), extracted sa and trim | 4 mV | **unmet**: a code found at 1.2 V and 25 C fails the 4 mV limit when held at other supplies and temperatures, worst at ss, 0.9 V, 0 C, where many columns miss; 6.08 mV (ff) is the figure of CI's 4 samples a corner, not a bound (pending) | CI (`make test`) |
| Write time, CLK rise to both storage nodes past VDD/2, drawn cells extracted | 4.5 ns | 3.05 ns tt, 0.9 V; 4.21 ns at ss, 0.9 V, 85 C, the slowest crossing | `make readwrite`; `signoff sim signoff/sram16x16.toml readwrite --corner ss --at temp=85` |
| Read SNM (`rsnm`), 0.9 V, extracted cell | at least 70 mV | 156.7 mV (ff) worst | `signoff run signoff/bitcell.toml` |
| Write trip (`write_trip`), 0.9 V, extracted cell | at least 120 mV | 528.3 mV (ff) worst | `signoff run signoff/bitcell.toml` |
| N-curve mu/sigma, 0.9 V, 50 samples | at least 5 | read 8.65, write 6.75 (ss) worst on the extracted cell; read 9.90, write 7.48 (ss) on the schematic | CI (`signoff sim signoff/sram16x16.toml ncurve --corner ss --samples 50`); `make margins` for the schematic |
| N-curve mu/sigma, 0.8 V (stretch) | at least 5 | **write 4.77 (ss) on the extracted cell, unmet** (read 6.28); read 7.25, write 5.43 (ss) on the schematic | CI; `make margins` for the schematic |
| Bit-cell Vmin (both N-curve mu/sigma at least 5), extracted cell, 50 samples | | 0.812 V at ss, 0 C worst; the model predicts 0.783 V | `make model-vmin` |
| Standby of the array alone (256 cells), word lines off, bitlines precharged, ff, 1.32 V, 85 C, extracted cells | 1 uA | 0.643 uA; the periphery's leakage is not included, and the whole macro's standby current has not been measured | `signoff sim signoff/sram16x16.toml standby` |
| Supply current, tt, 1.2 V, 20 MHz (`supply_current`), drawn cells extracted | 30 uA | **100.5 uA, unmet** (pending; 75.9 uA on the schematic; best 32.3 uA with a sense path that loses the trimmed offset; `doc/failures.rst`) | `signoff sim signoff/sram16x16.toml power --corner tt` |
| Sense amplifier offset after trim (`sa_offset_trimmed`), on the tester's path, extracted sa and trim | 4 mV | at most 3.02 mV on 40 samples at each corner (raw offset up to 24.1 mV, split ratio at least 0.955); split reads, code found at each corner; fails in a normal read (pending, `review_v3`) | CI (`make test`, doc/runs.rst) |
| Dies within the 4 mV offset limit after trim, 10,000 model dies a corner (raw sigma from CI's trim samples, extracted sa and trim steps of split reads) | | 100% at tt, ff and sf; 99.99% at ss; **98.97% at fs**, where the far trim steps are uneven | `make model-yield` |
| Sense amplifier input-referred noise (`.noise` estimate, `benches/sa_noise.sp`) | | 0.12 to 0.17 mV rms (ss and ff, 0.9 and 1.32 V) | `signoff sim signoff/sram16x16.toml sa_noise` |
| Trim step spread and largest gap between codes, extracted sa and trim (the plan's budget) | 1.6 times, 8 mV | 1.40 times; **8.44 mV at ss, over budget** (code 0 to 1, +54 mV from the middle; 7.19 mV or less within +/-20 mV) | `make sense-steps` |
| Drawn cells: DRC errors, LVS | 0, match | 0, match for bitcell (3.01 x 2.77 um), sa (3.84 x 64.42 um) and trim (7.50 x 49.24 um) | `signoff run signoff/bitcell.toml` (and sa, trim) |
| LU.b and wide-metal spaces, own measure (bit cell as the 16 x 16 array, sa, trim) | 0 | 0, 0 | `signoff sim signoff/sram16x16.toml layout_rules` |
| Read access time, the Python model against the transistors (`model_access_time`) | 15% | at most 2.6% at every corner (access 2.92 ns ff to 8.01 ns ss on the transistors); at most 2.75% at the eight crossings | CI (`signoff sim signoff/sram16x16.toml model`); `make model-access` |
| The model's bitline split time after CLK rise (`model_split_time`, project row) | 4.0 ns | 3.62 ns (ss) | CI |
| CLK to Q at 50 MHz, transistors | | 12.19 (ff) to 16.79 ns (ss) | CI (`model` bench) |
| Shortest CLK high and low phase, ss, 0.9 V, 0 C, whole macro | | 3.25 ns and 7.5 ns | `make clock-phases` |
| Setup and hold of D against CLK (ss and ff, 0.9 and 1.32 V) | | setup -0.23 ns, hold 1.01 ns (DCK follows the registered WR) | `make pin-timing` |
| Supply current at 50 MHz, tt, 1.2 V, drawn cells extracted | | 250.9 uA | `make power-50mhz` |
| Control logic: self-checking bench, unknown bits after reset | 0, 0 | 0, 0 | `signoff sim signoff/sram16x16.toml logic` |
| ctrl through the flow: route violations, worst slack | 0; at least 0 | 0; setup 15.35 ns, hold 3.93 ns (slow library) | `signoff sim signoff/sram16x16.toml flow` |

## Quick start

The project needs these tools on PATH: `signoff` (the project's sign-off tool), ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog and OpenROAD with the flow in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints at its end.

Write and read back four words (a checkerboard, then its inverse) at 0.9 V, typical corner, on the whole macro as transistors, with the drawn cells extracted; about 10 minutes. Its last line says PASS or FAIL, and it draws `build/readwrite/readwrite.png` (clock, SAE, word lines, bitlines and Q of bit 0):

```
make readwrite
```

Build everything from source, run the unit tests and the whole sign-off (the command that CI runs). The last CI run took 71 minutes and 536 CPU-minutes on 8 cores, over the aim of 30 minutes and 240 CPU-minutes; the ten March X runs take 297 of those CPU-minutes (doc/runs.rst, CI):

```
make test
```

Run only the Python unit tests (the production trim, the measurement scripts, the bench generators), in seconds:

```
make unit-tests
```

Each installs what it needs first (`make setup`: the Python packages of `requirements.txt`, and patch and gawk from Debian where they are missing). `.ci/run` installs the same and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bitcell, precharge, wdrv, sa, trim, doutlat, predec, rowdrv, timing |
| `layout/` | Magic scripts of the drawn cells: bitcell, sa, trim (`make layout`, plots by `make layout-png`) |
| `spice/` | The levels above them: column, the wire-load estimates, and array, rowdec and the top cell, which `scripts/gen_netlists.py` types out |
| `rtl/` | ctrl in SystemVerilog and a behavioural model of the macro's pins |
| `benches/` | ngspice benches; readwrite, march, power, standby and reset are typed out by `scripts/gen_benches.py` |
| `sram16x16/` | Python product code: the production trim procedure, its ngspice tester, the margin measurements, the model (`model.py`) and its benches |
| `tests/` | pytest tests, the logic benches, planted faults |
| `signoff/` | The sign-off configurations (the macro, and one for each drawn cell), the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, recorded runs |

## Documents

- `doc/datasheet.rst`: what you need to integrate the macro: pins, cycle, timing, supply current, trimming, area, views and figures.
- `doc/design_review.rst`: the review of the plan, each case with its fix and test.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/runs.rst`: runs outside CI (off-current sweep, trim steps, 300-sample N-curves, crossings, the model's long records, pin timing, clock limits) and their results, and CI's record with its CPU by bench.
