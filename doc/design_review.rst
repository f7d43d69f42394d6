Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at
the worst corner. A second reading of the plan added the cases R1 to R3. Each finding below
is kept with its failing case, its severity, the fix and the run or test that covers it.
The first cut on transistors was then reviewed on the schematic, with runs at one corner
each and at the crossings outside the locked corners, which added the cases RC1 to RC7.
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
