from pathlib import Path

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
w(".subckt runhush_trimdac T4 T3 T2 T1 T0 TRIML TRIMR IDAC VDD VSS")
w("")
w("* bit buffers")
for k in range(4, -1, -1):
    w(f"xi{k}n t{k}b T{k} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static inputs" if k == 4 else f"xi{k}n t{k}b T{k} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    w(f"xi{k}p t{k}b T{k} VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    w(f"xb{k}n t{k} t{k}b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    w(f"xb{k}p t{k} t{k}b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42")
w("")
w("* reference diode, 32 units")
for i in range(32):
    w(f"xref{i} IDAC IDAC VDD runhush_trimdac_source")
for k in range(4, -1, -1):
    w("")
    w(f"* bit {k}, {2**k} unit{'s' if k else ''}")
    for i in range(2**k):
        w(f"xu{k}_{i} TRIML TRIMR IDAC t{k}b t{k} VDD runhush_trimdac_unit")
w("")
w("* estimated wire loads")
w("cw_gate IDAC VSS 60f $ gate line along 63 units")
w(".ends runhush_trimdac")
Path(__file__).with_name("runhush_trimdac.spice").write_text("\n".join(out) + "\n")
