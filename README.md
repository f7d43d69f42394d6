# Runhush

Runhush is a hard macro for a microcontroller: a low-noise switched-capacitor charge amplifier on SKY130 that reads off-chip capacitive and piezo sensors. A non-inverting, parasitic-insensitive integrator samples VIN on Cs in phase 1 and dumps the charge onto Cf in phase 2, so VOUT steps by (Cs/Cf)(VIN - VREF) on every 1 MHz clock. Its OTA is a two-stage Miller amplifier whose PMOS input pair is sized for flicker noise, with 60 nV/rtHz at 1 kHz at its input as the headline figure. Production trims the offset through a five-bit code on pins.

```
 VIN --S1(P1)--+-- Cs --+--S4(P2E)--+-- INN --|-\
 VREF -S2(P2)--+        +--S3(P1E)--VREF      |OTA >--+--- VOUT
                                    VREF -- INP |+/   |
                        INN --+-- Cf --+--------------+
                              +-S5(RS)-+
 CLK, RST --> clkgen --> P1 P1E P2 P2E RS (and complements)
 bias (beta multiplier with start-up) --> IOTA --> OTA, IDAC --> trimdac
 TRIM4..TRIM0 --> trimdac --> TRIML, TRIMR (first-stage nodes of the OTA)
```

Cs = Cf = 4 pF (cap_mim_m3_1). The circuit is five hand-written SPICE blocks in netlist/, wired by netlist/runhush.spice. Every size carries its reason beside the device. The trim DAC's netlist is typed out by netlist/trimdac.py. The OTA is drawn, and every row of the macro is simulated on its extracted netlist with the other four blocks as schematics.

| Block | Content |
|---|---|
| runhush_ota | PMOS pair of pfet_01v8_lvt (500 um^2 a side, n-well on VDD), nfet_01v8_lvt mirror load of 120/6, 60 uA tail, 150 uA second stage at low current density for headroom at both ends of the output range, 4.3 pF Miller MIM capacitor with a 2.3 kOhm res_high_po nulling resistor. It is the drawn block (layout/runhush_ota.py) |
| runhush_integrator | four low-Vt transmission gates, an NMOS reset switch with its half-size dummy, Cs and Cf |
| runhush_clkgen | input buffers, non-overlap NAND pair with RC delays, early and late phases, reset release flip-flop |
| runhush_bias | beta multiplier with res_high_po (2.3 uA core), start-up that turns off, 10 uA IOTA and 2.97 uA IDAC |
| runhush_trimdac | 31 steered unit sources (each two stacked pfet_01v8_lvt), typed out by netlist/trimdac.py |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| CLK | in | 1 MHz CMOS clock, phase 1 while high |
| RST | in | high shorts Cf (VOUT = VREF) and holds phase 1 at once; the release waits for the first CLK rising edge after RST falls, so a full phase 1 and phase 2 follow |
| TRIM4..TRIM0 | in | static offset trim code |
| VREF | in | 0.60 V reference, virtual ground of the integrator |
| VIN | in | sensor voltage, VREF - 0.4 V to VREF + 0.4 V |
| VOUT | out | 0.2 V to 1.4 V, rated load 2 pF |

## Results

Every figure below comes from the `signoff run` of both configurations (`make layout`, then `make signoff`), the run from which `make datasheet` wrote doc/datasheet.md, and `.ci/run` on a clean clone with an empty HOME gave the same figures. It ran each bench at the corners tt, ss and ff with the sign-off's own temperature and supply sweeps and eight mismatch samples for the offset rows, and the worst value over those runs is given. The OTA is simulated from its extracted layout (Magic, capacitance only) and the other four blocks from their schematics, so every figure is of that mixed netlist, which the sign-off's own table calls schematic because four blocks are not drawn. Noise is from .noise on transistors.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical (gain error) | 0.5 % | 0.109 % | integrate, tt |
| function | 0.5 % | 0.133 % | integrate, ss |
| supply_current | 350 uA | 231 uA | integrate, tt |
| noise_1k | 60 nV/rtHz | 33.8 nV/rtHz | noise, ff, 85 C, 1.62 V |
| noise_1k_stretch | 40 nV/rtHz | 33.8 nV/rtHz | noise, ff, 85 C, 1.62 V |
| noise_integrated | 8 uVrms | 3.08 uVrms | noise, ff, 85 C, 1.62 V |
| dc_gain (macro and drawn OTA) | 72 dB | 76.3 dB | ota, ss, -40 C, 1.62 V |
| phase_margin | 60 deg | 76.5 deg | loop, ff, 85 C, 1.8 V |
| phase_margin_reset | 45 deg | 67.3 deg | loop, ff, 85 C, 1.62 V |
| settling | 400 ns | 305 ns | settle, ff, 85 C |
| startup | 20 us | 0 us | startup, every point (IOTA is up before VDD reaches 1.62 V) |
| trim_span | 6 mV | 6.33 mV | dac, tt |
| offset_trimmed_typical | 250 uV | 198 uV | trim, tt, eight samples |
| offset_trimmed_corners | 1000 uV | 519 uV | trim, ss, eight samples (ff 423 uV) |
| offset_untrimmed (reported) | none | 1380 uV, largest of eight | trim, tt, eight samples |
| first_step (own row) | 2 mV | 0.378 mV | rstsync, ss |
| swing_step_high (own row) | 0.5 % | 0.177 % | swing, ff, 85 C, 1.62 V |
| swing_step_low (own row) | 0.5 % | 0.128 % | swing, ff, 85 C, 1.98 V |
| swing_hold_high (own row) | 250 uV | 135 uV | swing, ss, -40 C, 1.62 V |
| swing_hold_low (own row) | 250 uV | 86 uV | swing, ss, -40 C, 1.98 V |
| model_agreement | 1 % of FS | 0.197 % (model 2.4 mV above the transistors after 64 cycles) | model, ss |

The trim codes of the eight samples are 14, 16, 14, 15, 16, 16, 15 and 13, the same at tt, ss and ff.

The ota bench also prints the gain with VOUT held at each end of the output range. No row judges these figures, and they stay below the 72 dB of dc_gain at 85 C after one revision of the second stage (Design notes, OTA revision before drawing).

| Figure | Worst | Where | At -40 C, worst |
|---|---|---|---|
| gain_low_db (VOUT = 0.2 V) | 66.9 dB | ff, 85 C, 1.98 V | 72.6 dB |
| gain_high_db (VOUT = 1.4 V) | 66.9 dB | ff, 85 C, 1.62 V | 71.7 dB |
| pair_vsd_mv (pair source-drain voltage) | 589 mV | ff, 85 C, 1.62 V | 704 mV |

The drawn core (signoff/runhush_ota.toml, kind analog) has no DRC error in KLayout's deck or Magic's full rules and matches its schematic in LVS. Its area is 40,042 um^2 (runhush_ota.area_um2) and its extracted wiring capacitance 4,121 fF (runhush_ota.wiring_fF), most of it the n-well junction between VDD and VSS (about 2.6 pF). A picture of it is doc/runhush_ota_layout.png, written by layout/plot.py.

The four planted faults are caught in the same run:

| Fault | Kind | Caught by |
|---|---|---|
| the trim DAC generator giving bit k 2*k units (tests/faults/dac_unit_count.patch) | circuit | trim_span, 4.09 mV at tt |
| Cf with three of its four MIM units, so g rises to 1.33 (tests/faults/cf_unit_missing.patch) | circuit, a figure of the model | first_step, 133.8 mV at ss |
| a pair row with its drains crossed (tests/faults/cross_pair_drains.patch) | layout | LVS of runhush_ota |
| the model's offset term dropped (tests/faults/model_offset_dropped.patch) | model | model_agreement, 2.41 % at ss and 1.67 % at tt |

The macro has no synthesised logic, so there is no logic fault.

The datasheet (doc/datasheet.md, written by `make datasheet`) gives the electrical characteristics with their runs, the curves, the sampled kT/C estimate beside the OTA's noise, and the VIN source for which the trimmed offset holds (up to 300 Ohm with no capacitor, or up to 100 Ohm with 10 pF to 1 nF, from `make source-records`). The model's records are doc/records/model_linearity.md and model_noise.md.

`make signoff` writes the same table to build/signoff/runhush/spec/table.md.

## Use

A fresh machine is set up and the benches are run at the typical corner by

    make setup sim CORNER=tt

and the tests pass with

    make setup test

`make setup` installs the Debian and Python packages that the project uses. The sign-off command `signoff` is a tool that the project needs and does not install. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending.

| Command | Does |
|---|---|
| `make size` | ngspice sweeps of nfet_01v8, pfet_01v8 and their low-Vt flavours into gm/ID, fT, gm/gds and Vgs tables in build/size, then the OTA's sizes, its per-device noise table beside ngspice .noise, the mirror pole beside the crossovers, and the sampled kT/C estimate |
| `make sim CORNER=ss TEMP=-40` | the benches at one corner (tt, ss or ff) through `signoff sim`, with an optional TEMP and VDD |
| `make trim SEED=7` | the production trim at tt on one mismatch sample, printing the code and the residual offset |
| `make test` | the tests of the sizing and trim code |
| `make signoff` | `signoff run` on signoff/runhush.toml |
| `make layout` | draws the OTA core with gdstk into build/layout/runhush_ota.gds, then `signoff run signoff/runhush_ota.toml` checks it in KLayout and Magic (DRC), Magic and netgen (LVS) and re-simulates the ota bench on the extracted netlist |
| `make crossings` | the blocks' shortest benches once at the crossings outside the locked corners, through bench/crossings.toml (outside CI, see doc/crossings.md) |
| `make model` | compiles the real-number model (model/runhush.sv) and its self-checking testbench (model/runhush_tb.sv) in Icarus and runs it, failing on any failed check |
| `make model-records` | the model's linearity over the input and output range and its output with noise over 4096 cycles, from the parameters of the last model bench run at tt (MODEL_RUN sets another), into doc/records/model_linearity.md and model_noise.md |
| `make source-records` | the offset against the VIN source resistance and capacitance at tt, ss and ff (bench/source.sp through bench/records.toml), into doc/records/source_impedance.csv and .md |
| `make ota-range` | the OTA's open-loop gain over the output range at tt, ss and ff (bench/ota_range.sp), into doc/records/ota_gain_range.csv |
| `make datasheet` | doc/datasheet.md and its curves in doc/, from the last `signoff run` of both configurations (build/signoff, SIGNOFF_RUN sets another) and the records |

The benches are plain ngspice decks in bench/: integrate, ota, loop, noise, settle, startup, dac, rstsync and swing. The trim bench is the command `python3 -m runhush.trim --bench`, and the model bench the command `python3 -m runhush.model --bench`.

## Model

model/runhush.sv models the macro with its pins (VIN, VREF and VOUT as reals, CLK, RST and TRIM4..TRIM0 as logic). At each phase 2 it adds g (VIN - VREF) + e(code) to VOUT, with VIN as sampled at the end of phase 1, and limits VOUT to 0.2 to 1.4 V. e(code) = e(16) + (code - 16) times the trim step. RST sets VOUT to VREF plus the reset step at once, and the release waits for the first CLK rise after RST falls. An unknown CLK, RST or trim bit makes VOUT NaN. The noise term, one seeded normal draw a phase 2 of rms g sqrt(kT/C^2 + Sn fs/2) from the OTA's .noise density Sn and the sampled kT/C estimate, is an estimate and is off in the comparison with the transistors.

The model bench runs, at its corner, the integrate deck for g, e(16) and the reset step, the dac deck for the trim step, the noise deck for the density, and the whole macro for 64 cycles from reset at VIN - VREF = 9.375 mV (VOUT ends near 1.2 V). It then runs the model in Icarus with those figures and prints error_pct_fs = 100 |VOUT model - VOUT transistors| / 1.2 V with every parameter that it used.

## Production trim

After reset the macro integrates VIN = VREF for four cycles, and the drift of VOUT per cycle is the offset at that code. The search reads the DAC's sign from codes 16 and 15, decides each bit from the MSB down, and keeps the better of the final code and its upper neighbour. It stops with an error on a missing or non-finite measurement, on an offset that moves against the DAC's sign, and on a search that ends on code 0 or 31 with more than half a step left. In the sign-off the code is found for each mismatch sample at 1.8 V and 27 C with a deck whose header is the corner's own, with the typical process, resistor and capacitor files swapped in and its options and seed kept, so the same seed is the same die. The residual is then measured at the run's own corner with that code. `make trim` refuses a seed that is not a non-negative integer, and the trim fails on any seed warning of ngspice.

## CI

`.ci/run` runs `make setup test`, checks that signoff, ngspice, Magic, netgen, KLayout and Icarus are installed, runs `make model`, draws the OTA core, runs `signoff run` whole on every configuration in signoff/ (runhush.toml of kind models and runhush_ota.toml of kind analog), prints signoff/pending, and fails on SIGNOFF FAIL or ERROR in any of them.

| Measured | Time |
|---|---|
| whole CI run on 8 cores (`.ci/run` on a clean clone, empty HOME), with the OTA extracted | 1773 s in the last of three runs (2068 and 1963 s before it), of which the macro's spec check took 1262 s, its three faults 468 s (the model fault reruns the model bench at three corners in series) and the drawn OTA's whole run about 30 s. Two of the three runs were over the 30-minute aim, which is listed in signoff/pending |
| trim at tt, ss and ff over eight samples (`signoff sim signoff/runhush.toml trim --corner tt,ss,ff --samples 8 -j 3`, extracted OTA) | 1040 s on 3 cores, 49.5 CPU-minutes |
