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
* sense enable edge (10 to 90 %) of 0.12 ns at ff to 0.3 ns at ss, as the macro's driver gives
* (schematic, transients of this deck at ss and ff)
.param sae_high={sae_width}n
vsaen saen 0 pulse({{vdd}} 0 {sae_rise}n {edge}n {edge}n {{sae_high}} 100n)
xdrvp sae saen vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn sae saen 0 0 sg13_lv_nmos w=2u l=0.13u
csae sae 0 {sae_load}f
* output latch cleared before every read. RST_N is high at the operating point to give
* the node inside the set stack a DC path.
vrst rst_n 0 pwl(0 {{vdd}} 0.02n {{vdd}} 0.07n 0 0.17n 0 0.22n {{vdd}})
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
* Off devices with no current leave the first Newton solve singular now and then. Start the
* operating point with gmin stepping, which converges at every read.
.option noopiter
.end
"""


SAE_RISE = 0.3
SAE_EDGE = 0.2
SAE_LOAD = 60


# Shortest SAE high time that the timing block gives at this supply
def sae_high_ns(vdd):
    return 3.6 if vdd < 1.0 else 1.8


# Q is sampled after SAE has fallen, so the read also checks that Q holds
def stop_time(sae_width):
    return SAE_RISE + 2 * SAE_EDGE + sae_width + 0.4


class ColumnTester:
    """One column of sa, trim and doutlat behind the tester calls."""

    def __init__(self, folder, header, netlists, vdd, column=0, stop_ns=None, environment=None):
        self.vdd = vdd
        self.column = column
        sae_width = sae_high_ns(vdd)
        self.fixed_stop = stop_ns
        self.stop_ns = stop_ns or stop_time(sae_width)
        self.rails = (vdd, vdd)
        self.code = None
        self.reads = 0
        self.undecided = 0
        deck = os.path.join(folder, "column.sp")
        with open(deck, "w") as handle:
            handle.write(COLUMN_DECK.format(
                header=header, netlists=netlists, sae_rise=SAE_RISE, edge=SAE_EDGE, sae_width=sae_width,
                sae_load=SAE_LOAD))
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
        sae_width = sae_high_ns(vdd)
        self.session.command(f"alterparam vdd={vdd}", f"alterparam sae_high={sae_width}n", "reset")
        self.stop_ns = self.fixed_stop or stop_time(sae_width)
        self.vdd = vdd
        self.code = None
        self.rails = None

    def close(self):
        self.session.close()
