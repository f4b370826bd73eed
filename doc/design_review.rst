Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding of that review (1 to 11) is a concrete failing case, worked from the kit's model cards without simulation. The first circuit was then measured (12 to 16), and the change to eight quad instances that followed was reviewed in the same way, with four transients of its own at fast_hot (17 to 19). A review of the drawn core, the model and the circuit measured the landed mixer in scratch runs (20 to 34). The table keeps its findings on the bias, the LO buffer, the model bench, the documents and the plots (20 to 27 and 31 to 33). The others (28 to 30 and 34) are open work on the layout. The release circuit and the two-stage LO buffer that answer 20 to 22 were then reviewed in the same way, with scratch runs of the idle bench (35 and 36). The table keeps each finding, its fix and the test or run that now covers it. Where the cover is a part not built yet, or the fault is still open, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A passive replica cannot cancel VBE in a series chain. The quad VCE then follows VBE, and the emitter node carries the whole supply and load-drop spread: M1's drain reaches 1.32 to 1.40 V at ff, res bcs and 2.625 V, while at ss, res wcs and 2.375 V M1 keeps only 0.11 to 0.19 V at the LO crossing.
     - high
     - Ratio replica, VBQ = VBE + k·V_X with k of about 0.46, so the collector spread is shared between VCE and the emitter. LO buffer driven into limiting. Headroom budgeted at the crossing dip and at the peak.
     - Rows ``lv_pair_lo_range`` (idle bench at -40 and 125 °C, LO at -3 and +3 dBm, every corner) and ``lv_pair_twotone``. The idle bench prints ``vce_avg_v`` and ``m1_vds_min_v``.
   * - 2
     - The model row runs without samples, so its header loads the nominal sections, where npn13G2 has no area draw and rppd no mismatch. Every Monte Carlo copy is then identical and the IIP2 is infinite. The same header cannot run the typical corner that picks the code.
     - high
     - The model command writes its own headers from the corner's settings, and fails on a zero sigma.
     - The model bench writes its headers, with the _mismatch sections for its block copies. Its test gives the copies a nominal header, which must fail on the zero sigma.
   * - 3
     - The CPU budget did not close. Two trim arrays of 126 switches and 126 resistors make every transient four to six times slower, and the model's own transistor runs take its whole budget.
     - high
     - Each trim bit is one rppd with m = 2^k and one switch of scaled width in the schematic. The model's samples run in one ngspice session.
     - CI prints the run time of every bench and of the whole run (see finding 19 for the model bench).
   * - 4
     - With IREF absent or late at 2.625 V every mirror is off, the replica's sink sees the full supply, and leakage alone splits 2.6 V between M1 and the quad.
     - high
     - A clamp in mixer_replica holds VBQ, and through the bias resistors BP and BN, at VSS while VLOCM is zero, that is while IREF is absent. Every device that can see more than 1.32 V with the bias off is sg13_hv. A first weak pull-down let the supply ramp lift the emitters to 1.41 V (see the design failures).
     - Rows ``lv_pair_bias_off`` (IREF at 0) and ``lv_pair_late_reference`` (IREF 300 ns after the supply), both at -40 and 125 °C at every corner.
   * - 5
     - Under the kit's mismatch set the untrimmed 5th-percentile IIP2 is already +63 to +67 dBm, so the trimmed row passes with no trim, a fixed code or a reversed trim.
     - medium
     - The model bench prints the untrimmed figure beside the trimmed one, and a goal holds the improvement at 10 dB or more.
     - The model bench prints the 5th percentile with every code at 32 beside the trimmed one, and the rows ``trim_improvement_tt`` and ``trim_improvement`` (with its goal) hold the improvement. The model's trimmed figure is its own quantisation floor (finding 24), so these rows do not yet judge the trim against the transistors, and no planted fault turns the trim.
   * - 6
     - The model took the transistor gain as an input and was then compared with the same figure, so the agreement row passed by construction.
     - medium
     - The model's gain is built from block parameters alone, and the transistor gain is only the reference.
     - The model bench builds its gain from block parameters and compares it with the transistors' in ``model_agreement``. No test gives it a transistor gain 2 dB off.
   * - 7
     - The second-order coefficient had two sources that disagree by about 35 dB, because the tail sinks block the transconductor's common-mode IM2.
     - medium
     - The model takes α2' only from the whole mixer's single-ended IIP2. The resolution of each deck is shown with the RF off.
     - The twotone deck at tt was run once outside CI with the RF off (rf_dbm at -300) on 2026-12-23, schematic. The 3 MHz floor on IFP and IFN was 3.3 µV (-109.7 dBV), against an IM2 of 112 µV and 105 µV (-79.0 and -79.6 dBV) with -20 dBm per tone, so the floor lies 30 dB under the IM2. The model bench prints the single-ended IIP2 from which it takes α2', an input and not a comparison (finding 26).
   * - 8
     - At -20 dBm per tone, an IIP3 of -4 dBm costs 0.7 to 0.9 dB of gain, which left no margin over 8 dB in the function rows.
     - medium
     - IIP3 held at +2 dBm or more and small-signal gain at 9 dB or more at every corner.
     - Rows ``conversion_gain``, ``iip3`` and ``function``, printed side by side in the README.
   * - 9
     - At res bcs and -40 °C a 2 µm wide tap section reaches a 0.051% step, because its contacts have a temperature coefficient of their own.
     - medium
     - The tap section is at least 10 µm wide and 50 µm² in area.
     - Row ``trim_step_temperature`` (trim bench at -40 and 125 °C at every corner).
   * - 10
     - The mismatch budget left out that the kit's area draw scales RE as well as IS, so the switching term is 0.52% and the trim range covers 2.2σ, not 2.8σ.
     - medium
     - Budget corrected. If the transistor Monte Carlo shows more, each quad device goes to eight instances.
     - The offset sigma row (30 samples at tt), the model bench's printed sigmas and the row ``switch_offset_sigma``.
   * - 11
     - The model picks the trim code with the corner's VBE offsets, which hides their drift with temperature. A sample with 0.80% quad imbalance at typical has 0.60% at slow_cold, so the held code leaves 0.20% and the trim gains 9.5 dB, while a bench that trims at the corner's offsets reports 20 dB.
     - medium
     - The model bench must run its mismatch draw at typical as well, and scale each sample's normalized draws by the typical sigmas for the code and by the corner's sigmas for the held run.
     - The model bench, which scales each sample's draws by the typical sigmas for the code and by the corner's for the held run. No test checks that scaling (finding 25).
   * - 12
     - The trim cannot reach the natural imbalance. On the first circuit at tt, 16 seeded samples gave a differential IM2 of 0.5 to 16.5 µV at code 32, while the trim's half span was 1.1 to 1.2 µV.
     - high
     - A budget of the natural IM2 by device parameter showed the quad's own mechanisms at 4.0 µV for a 5% area shift of one device. Each quad device is now eight instances, which brings that figure to 0.21 µV (see the differential IM2 records).
     - Own row ``trim_reach`` (half span from the paired deck in the model bench at every corner) and the ``make trim-im2`` record of seeded samples at their best codes.
   * - 13
     - The trim acts 17° away from the natural IM2 on the first circuit, which caps its improvement near 10 dB.
     - high
     - Not fixed. With eight instances one quad device's area shift lies on the -26°/154° line, and 12 seeded samples lie within 21° of 0°/180°, while the trim acts along 20°/200°, so the trim cancels only the in-line part. The improvement aim is listed in ``signoff/pending`` with its attempts.
     - The phases of the trim vector and of every sample in the ``make trim-im2`` record.
   * - 14
     - The mismatch budget missed the quad's own mechanism, and a 1.7 mV VBE shift gave five times the duty-cycle term.
     - high
     - Budget by device parameter from one-device shifts on the fine deck (IS, RE, junction capacitances, thermal and base resistance, and the whole area draw), recorded with the run that made it.
     - The differential IM2 records. The model has no term for the quad's own mechanism yet (finding 24).
   * - 15
     - The twotone deck's differential floor is about 10 µV at the default tolerances, above the trim's whole effect. At reltol 1e-6 it falls to 0.81 µV and stays at 0.80 µV at 1e-7, so it is not numerical: an odd-order product (4 × 870 − 873 − 3 × 868 MHz) lands exactly at 3 MHz.
     - high
     - The fine deck runs the RF drive upright and inverted at reltol 1e-6 and takes the mean phasor, which keeps the even orders and cancels the odd ones. The floor at tt fell to 0.01 µV.
     - The floor at code 32 at every corner in the ``make trim-im2`` record, and the tests of the tone script (even and odd parts, a drive that is not inverted).
   * - 16
     - The noise deck held the quad bases with ideal controlled sources between the LO buffer and the core.
     - low
     - The deck instantiates the whole mixer and holds each state through the LO pins, from the end of a transient. ngspice's VBIC model hands the conductances of its last time step to the small-signal analysis, so the point is taken 2 ns after the LO step.
     - The noise deck at every corner (stretch row).
   * - 17
     - The two quad mechanisms that cancel at tt with eight instances do not cancel at fast_hot. One device at +5% area gave 0.29 µV at -162° there against 0.21 µV at -26° at tt. For a sample dominated by that device, a code chosen at tt and held at fast_hot leaves 0.45 µV against 0.29 µV untrimmed, 3.7 dB worse.
     - high
     - None in this circuit. The differential IIP2 at these levels stays more than 25 dB above +55 dBm with the code held. The model must carry both mechanisms with their corner dependence.
     - Not covered yet: the model carries no term for the quad's own response (finding 24), and one-device shifts at the corners are not a make target.
   * - 18
     - The first CI guard on seeded samples (natural IM2 at code 32 at most 0.5 µV) did not involve the trim, and its limit had no tie to the specification, so it could fail a working trim and pass a broken one.
     - medium
     - The guard was dropped before it landed. The trim's effect on seeded samples is recorded by ``make trim-im2``.
     - The ``make trim-im2`` record. A planted fault that turns the trim's phase is not written yet.
   * - 19
     - Each fine run is two transients in series, 18 to 23 minutes under load, and five such runs would push CI past 20 minutes on 8 cores.
     - medium
     - Fixed. CI runs no fine deck. The trim reach comes from the paired deck in the model bench at reltol 1e-4, about 4 CPU minutes per corner, and the idle bench was halved. The model bench's mismatch copies run as four decks of ten, and its planted fault fails a row read from a run of those copies alone, so it no longer reruns the whole bench. CI on a clean clone took 14 min 51 s on 8 cores (commit 6ce9cc4). The rows on the bias transitions then brought it to 58 min 45 s (commit 4e4e128). With the idle deck's settled runs started from the operating point and its transitions followed for 600 or 800 ns, it took 33 min 31 s (commit f8618ad) and then 10 min 41 s (commit 9b36c90), each on a clean clone on 8 cores.
     - CI prints every bench's run time and the wall time of the whole run.
   * - 20
     - The quad conducted far above BVCEO at power-up. At fast_hot with IREF present, one quad instance carried 54 µA at 2.48 V, because the tails came up with VBN and held the emitters near VSS while the clamp still held VBQ, and the bases then rose into a quad whose collectors sat at VDD.
     - high
     - The replica releases the tails (VBT) and the LO buffer's tail (VBTL) from 1% only once a copy of its diode conducts, that is once VBQ, delayed as the bases are, has charged. Half of its sink follows the tails, so VBQ comes down as they come up. When the reference goes, KILL follows VBN and empties the tails' gates within nanoseconds. See the design failures for the six attempts.
     - Rows ``quad_vce_power_up``, ``quad_vce_late_reference`` and ``quad_vce_reference_pause``: the largest VCE of a sense copy of each quad device while it carries over 10 µA an instance, at most 1.4 V, -40 and 125 °C at every corner. Row ``lv_pair_reference_pause`` for the lv devices in the same runs.
   * - 21
     - The LO buffer did not limit at the low end of the LO range: 0.304 V at -3 dBm against 0.353 V at 0 dBm at fast_hot.
     - medium
     - A preamplifier ahead of the limiting pair, whose gates then sit on the preamplifier's drains. A_LO changes by under 3% from -3 to +3 dBm at every corner.
     - Rows ``lo_limiting_low`` and ``lo_limiting_high`` (``lo`` bench, three mixers at -3, 0 and +3 dBm), and ``switch_offset_sigma_low_lo``, which refers the pair offset sigma to A_LO at -3 dBm.
   * - 22
     - The LO tail cascode XMC sat in triode at every corner, because its gate shared VLOCM with the pair.
     - medium
     - XMC takes its gate from a replica of the tail inside the buffer, and the limiting pair's common source sits higher. Its drain-source voltage is at least 0.31 V against a saturation voltage of 0.21 V at slow_cold.
     - The ``lo`` bench prints ``xmc_vds_min_v`` and ``xmc_vgs_max_v`` at every corner.
   * - 23
     - The replica's sink XMS carried 178 to 191 µA against 150 µA, because its drain sat at TAP and the reference's at VBN.
     - low
     - A cascode at the density of the bias's own cascode, with its gate on IREF, holds the sinks' drain at VBN.
     - The idle bench's ``vce_avg_v`` at every corner and crossing.
   * - 24
     - The model's trimmed IIP2 is its own quantisation floor. Every mismatch term of the model multiplies one second-order current with one phase, so every natural IM2 mechanism lies on the trim's line. One quad device at +5% area gives the model 0.23 µV within 1° of the trim's vector at tt, against 0.21 µV at -26° on the transistors, and the extracted core's own IM2 without mismatch is absent from the model.
     - high
     - Open. The model has no term yet for the quad's own response to a device's area draw or for the drawn layout's systematic IM2. The datasheet and the README name the model's trimmed figure at tt as its quantisation floor, and the datasheet gives the IIP2 after trim as the least over the corners with the code held.
     - The comparison of the model with the transistor samples, sample by sample, is not run yet (``model_samples`` in ``signoff/pending``).
   * - 25
     - The model bench's session logic had no test. With two edits (the held code reads the typical trim table, and the corner's samples are scaled by the typical sigmas) its 78 tests still passed.
     - high
     - A session of three samples with known draws runs through the compiled model. The typical and corner parameters are equal, the corner's trim table lies 0.3% above the typical one, and the corner's sigmas are twice the typical ones, so each chosen code and each IM2 ratio to the nominal instance has a value worked out by hand.
     - ``make unit`` runs the session test (codes 22, 32 and 37, held ratios 2.33, 1 and 0.33, ratios at code 32 of 3.67, 1 and -0.33) and applies the two edits as deliberate test bugs under ``tests/bugs/`` to a copy of the bench. Each copy must fail the session test, and both do (3 and 4 of its 10 checks).
   * - 26
     - Two checks could not fail. The row ``trim_improvement_tt`` reads the model's trimmed floor (finding 24), and the model's single-ended IIP2 matches the transistors' by construction, since α2' is computed from it.
     - medium
     - The single-ended IIP2 is named as the model's input in every table that shows it. ``trim_improvement_tt`` stays, and the datasheet says that at tt the trimmed figure is the floor, which also bounds the improvement there.
     - The rows after finding 24, not built yet.
   * - 27
     - The datasheet gave the model's floor (+114.8 dBm) as the typical IIP2 after trim, and a 5th percentile as a typical value. The model notes compared the transistors with an earlier model run, and the README and the datasheet gave one headroom row as 1.037 and 1.038 V.
     - medium
     - ``doc/tables.py`` writes every result table of the README, the datasheet and the model notes that holds CI figures from one sign-off run, and each table names its run. Figures from records outside CI are named by their record and run. The datasheet gives the IIP2 after trim as the least over the corners with the code held, beside the transistor record.
     - ``make test`` ends with ``make tables-check``, which fails when a committed table differs from the run at the digits it shows. ``tests/test_tables.py`` tests the script.
   * - 31
     - The layout plot had no scale, legend, block or pin names, and the quad was 180 by 115 pixels, so its device pattern could not be seen.
     - low
     - ``make plots`` draws the core with axes in µm, a scale bar, the blocks and pins named from the layout, and a second plot of the quad in which each instance carries its device's name.
     - Read. ``tests/test_plot.py`` tests the scale bar, the pin and block finding and the device names on small layouts.
   * - 32
     - The standard two-tone deck printed a differential IM2 that was numerical noise (14.1 µV at fast_cold, where the fine deck read 0.26 µV).
     - low
     - The tone script leaves the differential IM2 out when it reads a single run. The fine deck, with its inverted run, still prints it.
     - The tone script's tests (one run prints no differential IM2, two runs do).
   * - 33
     - The model bench (939 lines, 37 procedures) was a simulation runner. It rewrote headers, built five decks by string, ran ngspice in parallel itself, and carried its own random numbers and parsers. The trim decoder was written six times and the RF and LO sources five times, and results were copied into four documents by hand.
     - medium
     - The block and mismatch decks are plain decks under ``benches/``, and the bench runs them with the run's header and netlist. One include holds the trim decoder and one the RF and LO sources. ``model/bench.tcl`` keeps the parameters, the session and the figures in 398 lines, and ``model/blocks.tcl`` (304 lines) runs the block decks and measures them, so the two together are 702 lines against 978. The tone script's reader serves the bench's tables. The result tables are generated (finding 27).
     - Read. Every figure of the model bench at tt, at fast_hot and with sigmas only equalled that of the CI run of commit 9b36c90 to the printed digit (``signoff sim`` runs of the bench, extracted core), and the two-tone bench at tt wrote the same table as before. The CI run of commit ff639b1 gave the same figure in every row and every printed model figure as that of commit 9b36c90, at every corner.
   * - 35
     - A reference dropout of 30 ns with the supply up put a quad instance at 2.17 V while it carried 12.6 µA at fast_hot and 125 °C. KILL clamped VBQ, and on the reference's return VBQ recharged while the LO still swung the bases and the tails sat at their hold level.
     - high
     - Fixed. KILL also empties the LO tail's gate, and the release switch is narrower, which brought the case to 2.03 V. The rest came from the LO tail's gate, which kept its charge through the dropout and through the 10 kΩ to VBT held the tails above their hold level while VBQ recharged. A weak pull-down on that gate, driven by the release switch's drain, now conducts for as long as the release is off, and the case reads 1.369 V at fast_hot (design failures, four attempts).
     - Row ``quad_vce_reference_pause`` at 30 and 400 ns.
   * - 36
     - Before the release the emitters reached 1.3213 V at ss MOS, bcs passives, -40 °C and 2.625 V, because they sit about 88 mV above TAP while the quad carries 1% of its current. The crossings run after it also found 1.3394 V at the same crossing at 125 °C when the reference goes, as the LO buffer's drains lift the bases.
     - medium
     - Not fixed. The crossings on commit aa4f088 read 1.3263 and 1.3386 V. A larger hold raises the quad's current while its collectors are high (case 35), and more of the sink on VBN lowers the margin under BVCEO during the ramp.
     - ``make crossings`` (idle bench at the crossings), recorded in Crossings of the ranges and listed in ``signoff/pending``.
   * - 37
     - 100 pF RF blocks put M1's drain at 1.354 V on a 100 ns ramp (ff, -40 °C, extracted core, scratch run).
     - medium
     - Pins name 10 pF blocks, and the trimmed IIP2 is marked as the model's alone.
     - Read.

