from pathlib import Path

BITS = 5
REFERENCE_UNITS = 32


# steered units of each bit, read by the layout script too
def unit_count(bit):
    return 2**bit


def netlist():
    out = []
    w = out.append
    w("* typed out by netlist/trimdac.py; edit that script, not this file")
    w(".subckt runhush_trimdac_source D G VDD")
    w("xtop mid G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ stacked pair: unit sigma near 1 %")
    w("xbot D G mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68")
    w(".ends runhush_trimdac_source")
    w("")
    w(".subckt runhush_trimdac_unit LEFT RIGHT G SL SR VDD")
    w("xsrc d G VDD runhush_trimdac_source")
    w("xsl LEFT SL d VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ long: off leakage well under the unit")
    w("xsr RIGHT SR d VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68")
    w(".ends runhush_trimdac_unit")
    w("")
    w(".subckt runhush_trimdac T4 T3 T2 T1 T0 EN TRIML TRIMR IDAC VDD VSS")
    w("")
    w("* bit buffers; the switch gates are sl and sr, since spice ignores case and t4 would be the port T4")
    for k in range(BITS - 1, -1, -1):
        w(f"xi{k}n sl{k} T{k} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42" + (" $ long: low leakage, static inputs" if k == BITS - 1 else ""))
        w(f"xi{k}p sl{k} T{k} VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
        w(f"xb{k}n sr{k} sl{k} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
        w(f"xb{k}p sr{k} sl{k} VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    w("")
    w("* power-down (EN low): TRIMR, the second stage's gate, held at vss, so VOUT is high impedance (design review PD2)")
    w("xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input")
    w("xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    w("xpdr TRIMR enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard vt, l=1: off with EN high it leaks pA beside a unit's 86 nA")
    w("")
    w(f"* reference diode, {REFERENCE_UNITS} units")
    for i in range(REFERENCE_UNITS):
        w(f"xref{i} IDAC IDAC VDD runhush_trimdac_source")
    for k in range(BITS - 1, -1, -1):
        count = unit_count(k)
        w("")
        w(f"* bit {k}, {count} unit{'' if count == 1 else 's'}")
        for i in range(count):
            w(f"xu{k}_{i} TRIML TRIMR IDAC sl{k} sr{k} VDD runhush_trimdac_unit")
    w(".ends runhush_trimdac")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("runhush_trimdac.spice").write_text(netlist())
