.subckt runhush_integrator VIN VREF INN OUT P1 P1B P1E P1EB P2 P2B P2E P2EB RS RSB VDD VSS

* s1 input sample
xs1n VIN P1 a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 kOhm at 0.9 V ss cold, opens after s3
xs1p VIN P1B a VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* s2 reference to bottom plate
xs2n VREF P2 a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ in the phase-2 loop, 180 Ohm ss cold
xs2p VREF P2B a VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* s3 top plate to reference
xs3n b P1E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small: channel charge lands on cs
xs3p b P1EB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ n and p channel charge near equal at vref

* s4 top plate to summing node
xs4n b P2E INN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small: channel charge lands on cf
xs4p b P2EB INN VREF sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ n and p channel charge near equal at vref

* s5 reset
xs5n INN RS OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos alone: both ends at vref in reset, 200 Ohm keeps the reset loop stable

* s5 half-size dummy on inn
xd5n INN RSB INN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ takes back the charge s5 leaves on inn at release

* cs, top plate on b
xcs1 b a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs2 b a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs3 b a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs4 b a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* cf, top plate on inn
xcf1 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf2 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf3 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf4 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends runhush_integrator
