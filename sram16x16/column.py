# Sense column testbench in ngspice

import os

from sram16x16.spicesession import Session, SimulationError

COLUMN_DECK = """\
* sense column under test
{header}
{netlists}
vdd vdd 0 {{vdd}}
* precharge rails and bitlines
vt rail_t 0 {{vdd}}
vc rail_c 0 {{vdd}}
xpret bl 0 rail_t vdd sg13_lv_pmos w=0.6u l=0.13u
xprec blb 0 rail_c vdd sg13_lv_pmos w=0.6u l=0.13u
cbl bl 0 20f
cblb blb 0 20f
* sense enable from the timing block's driver, loaded by the other 15 columns and the wire
vsaen saen 0 pulse({{vdd}} 0 {sae_rise}n {edge}n {edge}n {sae_width}n 100n)
xdrvp sae saen vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn sae saen 0 0 sg13_lv_nmos w=2u l=0.13u
csae sae 0 {sae_load}f
* output latch cleared before every read
vrst rst_n 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
* trim bits
vb3 t3 0 0
vb2 t2 0 0
vb1 t1 0 0
vb0 t0 0 0
xsa bl blb sae out outb ta tb vdd 0 sa
xtrim ta tb sae t3 t2 t1 t0 vdd 0 trim
xlat out outb sae rst_n q vdd 0 doutlat
* load as sg13g2_inv_1 and 10 fF
xloadp qload q vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xloadn qload q 0 0 sg13_lv_nmos w=0.74u l=0.13u
cq q 0 10f
.save v(q)
.end
"""


SAE_LOAD = 45


class ColumnTester:
    """One column of sa, trim and doutlat behind the tester calls."""

    def __init__(self, folder, header, netlists, vdd, column=0, stop_ns=2.8, environment=None):
        self.vdd = vdd
        self.column = column
        self.stop_ns = stop_ns
        self.rails = (vdd, vdd)
        self.code = None
        self.reads = 0
        self.undecided = 0
        deck = os.path.join(folder, "column.sp")
        with open(deck, "w") as handle:
            handle.write(COLUMN_DECK.format(
                header=header, netlists=netlists, sae_rise=0.3, edge=0.2, sae_width=2.0, sae_load=SAE_LOAD))
        self.session = Session("column.sp", folder, environment)

    def set_rails(self, vpre_t, vpre_c):
        self.session.command(f"alter vt dc={vpre_t:.6f}", f"alter vc dc={vpre_c:.6f}")
        self.rails = (vpre_t, vpre_c)

    def set_trim(self, trim):
        code = (trim >> (4 * self.column)) & 15
        if code != self.code:
            lines = [f"alter vb{bit} dc={self.vdd if code >> bit & 1 else 0.0}" for bit in range(4)]
            self.session.command(*lines)
            self.code = code

    # One split read, Q sampled at the end of the run
    def read(self):
        self.reads += 1
        self.session.command(f"tran 50p {self.stop_ns}n")
        q = self.session.value("v(q)[length(v(q))-1]")
        if not -0.2 * self.vdd < q < 1.2 * self.vdd:
            raise SimulationError(f"Q at {q:.3f} V is outside the rails")
        if 0.2 * self.vdd < q < 0.8 * self.vdd:
            self.undecided += 1
        return int(q > 0.5 * self.vdd) << self.column

    # New supply in the same session, so the sample keeps its mismatch
    def set_supply(self, vdd):
        self.session.command(f"alterparam vdd={vdd}", "reset")
        self.vdd = vdd
        self.code = None
        self.rails = None

    def close(self):
        self.session.close()
