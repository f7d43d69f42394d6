Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at
the worst corner. A second reading of the plan added the cases R1 to R3. Each finding below
is kept with its failing case, its severity, the fix and the run or test that covers it.
The first cut on transistors was then reviewed on the schematic, with runs at one corner
each and at the crossings outside the locked corners, which added the cases RC1 to RC7.
The review of the macro as signed off with its OTA drawn, and of the plan for the chopped
mode and the drawn macro, added RX1 to RX6 and CM1 to CM5. The review of the macro with
four leaves drawn, and of the plan for the power-down mode and the hard macro's views, added
RY1 to RY4, CM6, CM7, PD1 and PD2. Runs of the chopped trim away from the corners' own
supply and temperature added CM8. A row marked not built yet names the work that will cover it.
Severity is *blocking* where a row of the specification would fail, *margin* where a row
loses margin or CI time, and *minor* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the pair in weak inversion, gm1 is set by its current, so the square-law
       load rule understates the mirror's flicker noise. Loads of nfet_01v8 at
       L = 6 um give about 80 nV/rtHz against the 60 of noise_1k.
     - blocking
     - The load is budgeted as S_id3/gm1^2 with the real gm1, and its length, flavour and
       the first-stage current are chosen together. The paper's rule stays in
       ``make size`` as the first-order view.
     - ``make size`` (per-device table beside ngspice .noise), ``tests/test_size.py``,
       the noise bench at every corner.
   * - DR2
     - The mirror pole of a long load falls near the reset and phase-2 crossovers and
       costs phase margin and a slow settling term.
     - blocking
     - First-stage current, load length, Cc and second-stage current form one budget,
       and ``make size`` prints the mirror pole beside both crossovers.
     - The loop bench (pm_deg, pm_reset_deg) and the settle bench at every corner.
   * - DR3
     - With the pair's n-well on its source, the pair meets the mirror gate at ff and
       85 C and works in triode.
     - blocking
     - The pair's n-well is tied to VDD.
     - The ota bench at ff, which also prints the pair's source-drain voltage
       (pair_vsd_mv).
   * - DR4
     - In phase 2, INN has no DC path, so an open-loop operating point rails the OTA and
       the phase margin is that of a saturated stage.
     - blocking
     - The loop bench alone puts about 1 GOhm across Cf and fails when VOUT's operating
       point is more than 10 mV from VREF.
     - The loop bench, which prints vout_op_mv.
   * - DR5
     - With phase 2 held during reset, Cs and two switches load the reset loop and cost
       up to 24 degrees.
     - blocking
     - The clock generator holds phase 1 while RST is high.
     - The loop bench's reset case in that state, and the integrate bench through reset.
   * - DR6
     - The switches' charge adds an offset per cycle that no OTA bench sees, which the
       model would miss by more than its 1 % of full scale.
     - blocking
     - The integrate bench reports offset_uv from its two runs at the bench's code.
     - The integrate bench, the model bench's model_agreement at every corner, and the
       planted fault ``model_offset_dropped``, which drops the model's offset term and fails
       model_agreement.
   * - DR7
     - A span designed at 6.0 mV meets trim_span with no margin, and no code is neutral.
     - blocking
     - The span is designed at 6.3 mV and measured as (V31 - V0)/2, with every DAC unit
       its own instance.
     - The dac bench (span_mv, max_step_mv) and the trim rows.
   * - DR8
     - A slope-sign check aborts a normal search, and a die beyond the span ends on code
       0 or 31 with no error.
     - blocking
     - Each change of offset must follow the change of code times the DAC's measured
       sign, and a search that ends on 0 or 31 with more than half a step left fails.
     - ``tests/test_trim.py``: linear DACs of either sign from 0.1 to 5.9 mV either way,
       a non-monotonic DAC, a 7 mV die, missing and non-finite measurements.
   * - DR9
     - Twelve cycles at +50 mV and twelve more at +25 mV without a reset drive VOUT past
       1.4 V at 1.62 V.
     - blocking
     - Each run of the integrate bench starts from reset, at +50 mV and then at -25 mV.
     - The integrate bench at ss.
   * - DR10
     - The settling margin was claimed at the wrong corner.
     - margin
     - ss, -40 C and 1.62 V is the settling corner.
     - The settle bench at ss, -40 C.
   * - DR11
     - Eight cycles per trim evaluation overrun the CI estimate.
     - margin
     - Four cycles per evaluation, seven evaluations per search.
     - The CI timings in the README.
   * - DR12
     - The direction of the trim's temperature error was stated reversed.
     - minor
     - The step follows the thermal voltage, so the code found at 27 C corrects too
       little when cold and too much when hot.
     - offset_trimmed_corners.
   * - DR13
     - The corner rows assume that one seed is the same die under the typical and the
       corner models.
     - check
     - Every corner's parameter files make the same random calls, and the trim command
       builds both decks from one netlist in one device order.
     - ``tests/test_trim.py::test_same_seed_same_die`` (tt against ss and ff).
   * - R1
     - RST falls 30 ns before CLK rises. The phase-1 hold ends at once, the first phase 2
       is cut short by the CLK edge, and up to 0.16 V of the first sample is lost.
     - blocking
     - RS and the phase-1 hold are released only on the first CLK rising edge after RST
       falls, so a full phase 1 and a full phase 2 follow.
     - The rstsync bench and its row first_step at every corner.
   * - R2
     - No configuration checks the drawn OTA, so a routing loss of phase margin or a
       broken LVS would pass CI.
     - blocking
     - A configuration of kind analog for the drawn OTA core, with its own limits on the
       extracted netlist, run by CI with every configuration in signoff/.
     - signoff/runhush_ota.toml (DRC, LVS and dc_gain on the extracted core), run by CI,
       and its planted layout fault.
   * - R3
     - The settle bench applied one step polarity, and the negative step cuts off the
       pair device that feeds the mirror diode, which can settle later.
     - margin
     - The settle bench runs from reset with +0.4 V and -0.4 V steps and prints the
       longer time.
     - The settle bench (t_settle_up_ns, t_settle_down_ns).
   * - RC1
     - At ff, 85 C and 1.62 V the low-Vt PMOS half of the reset switch, its gate at VDD,
       leaks 7.4 nA from VOUT into INN with VOUT at 1.4 V. The last step into the top of
       the range falls 2.1 mV short, and a held output drifts 1.9 mV a cycle.
     - blocking
     - S5 is an NMOS switch alone with its NMOS dummy, since both of its ends sit at VREF
       during reset.
     - The swing bench (last-step gain error and hold drift at each end of the output range)
       and its rows at every corner, at -40 and 85 C and at 1.62 and 1.98 V.
   * - RC2
     - The OTA's gain falls at the ends of the output range (55 dB at 1.4 V and 60 dB at
       0.2 V at ff, 85 C, 1.62 V, against 78 dB at VREF), because the second stage runs out
       of headroom.
     - margin
     - The ota bench also prints the gain with VOUT held at 0.2 V and 1.4 V. One revision of
       the second stage was tried before the OTA was drawn (Design notes, OTA revision before drawing).
     - The ota bench (gain_low_db, gain_high_db) and the swing bench.
   * - RC3
     - For a corner run the trim searched with the kit's .lib section, which leaves out the
       configuration's reltol, so the same die read differently in the typical and the corner
       decks and 3 of 8 codes differed between the tt and the corner runs.
     - blocking
     - The typical deck of the search is the corner's own header with the typical process,
       resistor and capacitor files in its place, keeping its options and seed, at 1.8 V and
       27 C. The bench prints the code, and the numerical error of the four-cycle offset is
       measured and stated in the design notes (Trim).
     - The trim rows, whose codes must agree at tt, ss and ff for every sample, and
       ``tests/test_trim.py``, which builds both headers as the bench does.
   * - RC4
     - The per-device noise test was marked to skip without ngspice, so a machine without it
       passed the test suite silently.
     - minor
     - The test fails when ngspice is missing.
     - ``tests/test_size.py``.
   * - RC5
     - The trim deck loaded VOUT with an ideal capacitor.
     - minor
     - The trim deck uses the kit's MIM capacitor like the other benches.
     - The trim rows.
   * - RC6
     - The channel charge of the top-plate switch divides according to the impedances on
       each side as it opens, so a resistive VIN source of some kilohms moves the offset
       after trim by hundreds of microvolts.
     - minor
     - None in the circuit. The datasheet states the source resistance and capacitance for
       which the trimmed offset holds.
     - ``make source-records`` at tt, ss and ff, and the datasheet's application
       conditions. The runs show that a capacitance on VIN moves the offset too (up to
       +45 uV at tt and +102 uV at ff behind 100 Ohm), so the trimmed offset holds at tt
       only up to 300 Ohm with no capacitor, or up to 100 Ohm with 10 pF to 1 nF.
   * - RC7
     - ``make trim SEED=-1``: ngspice refuses the seed with a warning and draws a new die in
       every deck, so the search blames the DAC's sign. ``--bench`` outside the sign-off
       stopped with a bare key name.
     - minor
     - The trim refuses a seed that is not a non-negative integer, fails on ngspice's seed
       warning in any log, and says plainly when ``--bench`` runs outside the sign-off.
     - ``tests/test_trim.py`` (negative and non-numeric seeds, a log with the seed warning,
       ``--bench`` without its environment).
   * - RX1
     - The 0.4 V step kicks IBIAS through xm6's gate-drain capacitance, and IBIAS recovers
       with a time constant near 240 ns, so VOUT's error is 0.11 mV at 300 ns at ss and
       0.14 mV at tt and the tail sets the settling time (305 ns at ff, 85 C).
     - margin
     - The second stage has its own line (xm7, xm7c, xm8, xm9 and the diode xmd) and the tail
       its own cascoded diode (xmb, xmbc, xrc), so the output kicks neither bias.
     - settling_tail (settle bench, error 300 ns after each step, at every corner and
       temperature) and settling.
   * - RX2
     - The model added g (VIN - VREF) + e each phase 2 and nothing that depends on VOUT, so
       it matched only runs about as long as the 12-cycle fit. A 300-cycle run to 1.2 V
       would miss by about 1 % of full scale.
     - blocking
     - The model subtracts the finite-gain leak (g/A)(VOUT - VREF) each phase 2, with A(VOUT)
       from the corner's ota bench at 0.2 V, VREF and 1.4 V, and g and e are fitted with it.
     - model_agreement, ``tests/test_model.py`` and ``tests/test_records.py`` (fit and
       leak known answers), the model's testbench (leak at both ends of the range), and the
       recorded 300-cycle comparison (doc/records/model_comparison.md).
   * - RX3
     - The datasheet gave the sampled kT/C noise only in the sample-and-hold view of the
       paper's aliasing expression (22.8 nV/rtHz), which is the square root of 8 below the
       white equivalent of a summed sample, and left out the OTA's sampled broadband noise.
     - minor
     - The paper's estimate stays, named as the sample-and-hold view. ``make size`` and the
       datasheet add the per-sample rms, its white equivalent sqrt(2 sigma^2 / fs), the
       OTA's sampled floor over the phase-2 loop's noise bandwidth, and the macro's total,
       each labelled an estimate, beside the OTA's .noise headline.
     - ``tests/test_size.py`` (45.5 uV a sample at 1 MHz gives 64.3 nV/rtHz, the noise
       bandwidth of a first-order loop), ``make size`` and the datasheet.
   * - RX4
     - The noise rows saw the trim DAC at code 16 only, where the shared reference's noise
       cancels. At ff, 85 C, 1.62 V codes 0 and 31 are about 2 nV/rtHz noisier.
     - margin
     - The noise bench runs codes 0, 16 and 31 and prints the worst as vn_1k_nv and
       vn_int_uv, with each code's figures beside them.
     - noise_1k, noise_integrated and noise_1k_stretch.
   * - RX5
     - 50 mV of 100 kHz ripple on VDD moves VOUT by about a fifth of it, through the input
       pair's gate-to-well capacitance with the well on VDD.
     - margin
     - The pair's n-well is on its common source, in a well of its own apart from the VDD well
       of the tail and its bias.
     - supply_ripple (ripple bench on the extracted OTA at every corner), its fault
       pair_well_on_vdd (not judged while the row is missed, signoff/pending), and LVS of
       runhush_ota.
   * - RX6
     - The model took its trim step from the follower's span, but an offset at INN also moves
       node b, so the integrator's step is about 4 % larger and the model missed by 0.6 to
       0.9 % of full scale at codes 0 and 31.
     - margin
     - The model bench measures the integrator's own offset at codes 0 and 31 in short runs and
       takes the step from them, and prints the follower's step beside it.
     - model_agreement, ``tests/test_model.py``, and the recorded comparison at codes 0 and 31
       (doc/records/model_comparison.md).
   * - CM1
     - With the trim DAC inside the choppers, the switch charge of S3 and S4, which no chopper
       acts on, could no longer be nulled.
     - blocking
     - The DAC stays on N1 and N2 (TRIML, TRIMR) outside the choppers, the chopped mode is
       trimmed at tt with CHOP high (``runhush.trim --chop``), and CHOP selects a quarter of
       the DAC's current for a finer step.
     - chop_offset_trimmed at every corner over eight samples (chop_trim bench).
   * - CM2
     - In chopped mode VOUT alternates between phases, so a read late in the cycle after an even
       count leaves -2 Vos.
     - blocking
     - VOUT is read in phase 1 after an even count in the chop, chop_trim and model_chop
       benches, the datasheet says so, and the model carries the present state's offset in both
       phases.
     - chop_function, chop_offset_trimmed, model_agreement_chop, and the model's testbench (odd
       and even reads, held phase 2).
   * - CM3
     - The chopped noise estimate left out the toggle charge of the pair's gates, and the input
       switches' overdrive was overstated.
     - blocking
     - The estimate (runhush/chop.py) folds the .noise spectrum in state A by the odd harmonics
       and adds the toggle charge with Cg from an AC run, and the input switches (4/0.15) are
       sized from their resistance at VREF (486 Ohm at ss, -40 C, 1.62 V) with the reset loop's
       margin.
     - chop_noise_10 at every corner (chop_noise bench, ``tests/test_chop.py``), and the loop
       bench's margins in state A and state B (phase_margin, phase_margin_reset).
   * - CM4
     - With the top drawn, netlist/runhush.spice keeps estimated wire loads that LVS refuses,
       and no row sees the top-level wiring.
     - blocking
     - Not built yet. The top cell's extraction replaces the leaves' in signoff/runhush.toml.
     - Not built yet (every row on the assembled macro).
   * - CM5
     - Drawn blocks and the chopped rows push CI past its 30 minutes.
     - margin
     - The simulated netlist merges parallel fingers of 7 um or more in pieces of at most
       1000 um (runhush/merge.py), and the leaf configurations carry one short row each.
     - The CI time in the README, measured on a clean clone.
   * - RY1
     - In reset the OTA is a follower, so VOUT rests at VREF + Vos(code), but the model took its
       reset level at code 16 and started 16 follower steps away from the transistors at
       codes 0 and 31 (0.521 % of full scale).
     - margin
     - The model's reset level adds (code - 16) times the follower's step from the dac bench,
       and the per-cycle term keeps the integrator's own step.
     - The model's testbench (reset level at codes 0 and 31), ``tests/test_model.py``, and the
       recorded comparison at codes 0 and 31 (doc/records/model_comparison.md).
   * - RY2
     - The startup row read 0 us at every point, because IOTA reaches 90 % before the ramp
       crosses 1.62 V, so no figure showed the start-up's margin.
     - minor
     - The startup bench prints the supply at which IOTA reaches 90 % (v_start_v) and the
       current left in a replica of the start-up's pull-up leg (i_leg_na).
     - The startup bench's figures at every point of the sign-off run.
   * - RY3
     - The report code imports itself in a circle, so a change to the datasheet's readers can
       break the model bench that the sign-off runs.
     - minor
     - Not built yet. The shared readers and formatters move into one module that imports none
       of the others, with the hard macro's documents.
     - Not built yet (the import graph, with no circle).
   * - RY4
     - With the pair's well on its source the ripple row was still missed (1.77 mV at 333 kHz
       at tt), through the bias's supply rejection, the switches' supply-dependent charge and
       a path in the OTA.
     - blocking
     - Cascoded tail with its own diode, second stage on its own line, cascoded bias core and
       mirrors, the PMOS halves of S3 and S4 in a well on VREF, and RSB's high level from a
       clamp, each with its figure in doc/design-notes.md.
     - supply_ripple at every corner on the extracted leaves, still missed after three recorded
       attempts (signoff/pending).
   * - CM6
     - The plan held the chopper state in state A only while RST was high, so it toggled on
       the release edge and the first phase 2 ran in state B.
     - blocking
     - The state toggles on the rising edge of P1E and is held in state A by the release
       flip-flop's output (RS) or CHOP low, never by RST alone.
     - chop_sequence (the chop bench's probe of state A, then B, after each release) with its
       planted fault chop_state_stuck, and the same probe in the chop_trim and model_chop
       commands, which fail on a wrong state.
   * - CM7
     - The plan's Blocks and Layout tables kept the pair and the tail in one n-well on VDD,
       against the well on the pair's common source.
     - blocking
     - The pair's well is on its common source in the schematic and the layout, with the tail,
       its cascode and its bias in a VDD well.
     - LVS of runhush_ota, and supply_ripple on the extracted OTA.
   * - PD1
     - In power-down the start-up's pull-up would conduct into the switch that holds its kick
       node low, about 0.3 uA at ff.
     - margin
     - xms6, a PMOS opened by EN low in series with the pull-up, in the bias's schematic and
       layout; the leakage budget at ff, 85 C, 1.98 V term by term in doc/design-notes.md.
     - idd_off on the powerdown bench at every corner with the sign-off's sweeps, with its planted
       fault start_up_free (the kick neither held nor its pull-up opened).
   * - PD2
     - In power-down a VOUT net held high by another circuit steers the tail's leakage into
       TRIMR, and xm5 then sinks current from the VOUT net.
     - minor
     - xpdr holds TRIMR at VSS in power-down. Two more paths into VOUT were found and mended:
       S5 now opens in power-down, because with it closed a VOUT held high pulled INN above
       VREF and forward-biased the drain of S4's PMOS into its VREF well, and headers cut xm6 and
       xmd from VDD, because xm6 off leaked 0.42 uA at ff, 85 C (doc/design-notes.md).
     - vout_off_leak on the wake bench at every corner with the sign-off's sweeps.
   * - CM8
     - The chopped trimmed offset fails its row at 1.98 V and -40 C and at ss, 1.62 V and
       85 C, outside the corners' own points.
     - margin
     - The README and the datasheet state where it holds.
     - signoff/pending (chop_offset_trimmed_crossing).
