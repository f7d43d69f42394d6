* runhush top level: wiring of the five leaf blocks

.include runhush_ota.spice
.include runhush_integrator.spice
.include runhush_clkgen.spice
.include runhush_bias.spice
.include runhush_trimdac.spice

.subckt runhush VIN VREF VOUT CLK RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CHOP EN VDD VSS
xclk CLK RST CHOP EN p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb ch chb VDD VSS runhush_clkgen
xint VIN VREF inn VOUT p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb VDD VSS runhush_integrator
xota VREF inn VOUT triml trimr iota ch chb EN VDD VSS runhush_ota
xbias CHOP EN iota idac VDD VSS runhush_bias
xdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN triml trimr idac VDD VSS runhush_trimdac

* top-level wiring between the blocks, estimated until the macro is drawn
cw_inn inn VSS 20f
cw_out VOUT VSS 30f
cw_triml triml VSS 10f
cw_trimr trimr VSS 10f
.ends runhush
