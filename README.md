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

RESULTS_TABLE

## Quick start

The project needs these tools on PATH: `signoff` (the project's sign-off tool), ngspice, xschem, Yosys, Icarus Verilog and OpenROAD with the flow in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Write and read back four words at 0.9 V, typical corner, on the whole macro as transistors:

```
make readwrite
```

Build everything from source, run the unit tests and the whole sign-off (the command that CI runs):

```
make test
```

Both install nothing by themselves. `.ci/run` installs the Python packages of `requirements.txt` (numpy, pytest) and the Debian packages that it uses, then calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bitcell, precharge, wdrv, sa, trim, doutlat, predec, rowdrv, timing |
| `spice/` | The levels above them: column, the wire-load estimates, and array, rowdec and the top cell, which `scripts/gen_netlists.py` types out |
| `rtl/` | ctrl in SystemVerilog and a behavioural model of the macro's pins |
| `benches/` | ngspice benches; readwrite, march, power and standby are typed out by `scripts/gen_benches.py` |
| `sram16x16/` | Python product code: the production trim procedure, its ngspice tester, the margin measurements |
| `tests/` | pytest tests, the logic benches, planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, recorded runs |

## Documents

- `doc/datasheet.rst`: pins, cycle, operating conditions and figures.
- `doc/design_review.rst`: the review of the plan, each case with its fix and test.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/runs.rst`: runs outside CI (off-current sweep, trim steps, 300-sample N-curves, crossings) and their results.
