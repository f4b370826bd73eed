Design failures
===============

Each note gives the failure as it was first seen, its cause and the fix. Figures come from the schematic at the corner named.

Emitters rose past 1.32 V with the bias absent
----------------------------------------------

With IREF at 0 or arriving 300 ns late, the idle bench at tt and 125 °C read 1.41 V on the quad emitters EP and EN, the drains of the sg13_lv pair. The pull-down on VBQ was a long hv NMOS of about 300 kΩ. The supply ramp lifts the LO buffer's drains, and their coupling capacitors drive about 120 µA into the bases and VBQ, which the weak pull-down could not hold, so VBQ reached 1.8 V and the emitters followed one VBE below the bases.

The weak pull-down was replaced by a clamp in mixer_replica. An hv NMOS of 4/0.5 µm holds VBQ at VSS, and its gate is pulled to VDD by a long PMOS and a 0.2 pF capacitor that follows the ramp. VLOCM, which is zero whenever IREF is absent, turns the clamp off once the bias is up. The same case then read 0.41 V on the emitters.

VGCM and VLOCM settled in microseconds
--------------------------------------

After a supply ramp, VGCM was still at 0.23 V of its 0.73 V at 1 µs (tt, 125 °C). In mixer_bias the tail replica under each generator was a sink biased from VBN below a 50 µA PMOS source, so the output level was set by the ratio of two current sources. The node was high-impedance and its level moved with their mismatch.

The tail replicas are now diode-connected, so each output is two VGS drops above VSS with an impedance of a few kilohms. The source of M1 still sits at VBN, as before.

VLOCM was slow to charge the LO DC blocks
-----------------------------------------

The LO termination returns to VLOCM, so VLOCM charges the bench's LO DC blocks at power-up. At 50 µA this took over a microsecond, and the idle window was not settled. The VLOCM generator now runs at 100 µA (two VBP units), which keeps the bias current at 0.25 mA, and the idle bench uses 10 pF DC blocks, which cost the LO 0.15 dB at the pins. VLOCM is then settled within 0.8 µs at tt and 125 °C.

LO tail current 10% high
------------------------

The LO buffer's tail sink of forty-four units was sized for a drain at 0.18 V, but its drain settled at 0.42 V once VLOCM was fixed, and the tail carried 2.3 mA. The VLOCM replica was resized to 3.2 µm, so that the sink drain sits at VBN over the corners (0.34 V against a VBN of 0.33 V at tt), and the sink went to forty units for 2.0 mA.

Idle measures failed to parse
-----------------------------

The first idle deck used ``meas`` on ``v(IFP, IFN)``, which ngspice's measure does not accept, and it named the RF pins inside the mixer instance. Every run then lost offset_mv and m1_vds_min_v. The deck now measures vectors made with ``let``, and names the pins at the top level.

Noise figure over the stretch row
---------------------------------

The .noise estimate of the double-sideband noise figure is 16.34 dB at tt and 17.52 dB at fast_hot, against the 12 dB stretch row, with the quad held through the LO pins. At tt the 125 Ω degeneration resistor gives 38% of the output noise, the two tail sinks 29% and M1 and M2 20%. Each tail sits on its own source node, with the degeneration resistor between them, so its noise current reaches the output differentially. The 50 Ω on-chip termination alone costs 3 dB. No fix is made yet. A lower-noise tail would need more headroom than the 0.33 V that the sink has at tt.

Three attempts were simulated on the schematic at tt with ``signoff sim --schematic`` on 2026-12-24 (noise, gain and twotone benches, the other blocks unchanged), none of them adopted:

1. Degeneration halved to 62 Ω: 14.17 dB, with the gain at 14.2 dB, IIP3 at +3.6 dBm (against +6.8 dBm), single-ended IIP2 at +31.2 dBm and peak VCE at 1.172 V.
2. Tail sinks at half width (240/1 µm): 16.40 dB, because the sinks are mirrored from VBN and so carry half the current, which drops the gain to 9.4 dB. A sink of the same current at a higher overdrive would need more than the 0.33 V of headroom that the sink has.
3. Degeneration at 31 Ω: 12.54 dB, still above 12 dB, with the gain at 16.4 dB, IIP3 at +0.8 dBm and peak VCE already 1.214 V at tt.

The estimate approaches 12 dB only as the degeneration goes, which costs the IIP3 and the VCE margin that the architecture budgets, and the on-chip 50 Ω termination and the tail sinks keep it above 12 dB even then. The stretch row stays missed.

Trim deck loaded its own copy of the core
-----------------------------------------

The first trim deck included cells/mixer_core.spice itself, on top of the netlist that signoff supplies. Two definitions of one subcircuit then reach ngspice, and once the core is extracted the deck's copy could stand in for the extracted netlist. The deck now uses only the netlist that signoff supplies.

Trim could not reach the natural IM2
------------------------------------

On the first circuit (four instances per quad device), 16 seeded samples at tt read a differential IM2 of 0.5 to 16.5 µV at code 32 (differential IIP2 +57 to +88 dBm, median +66 dBm), while the trim's half span was 1.1 to 1.2 µV, 17° off the natural IM2. Projecting each sample on the trim line improved the median by 1.8 dB. These runs used the fine tolerances with the upright drive only, less the symmetric circuit's reading, and they were made before the inverted-drive mean existed.

The cause lies inside the quad. A 5% area shift of one device moved the IM2 by 4.0 µV, from two mechanisms of opposite sign: the VBE and RE offset together with the emitter node's capacitance, and the BE capacitance mismatch on the LO drive. Neither acts through the common-mode IM2 that a load trim acts on. Each quad device is now eight instances, which brings the same shift to 0.21 µV and the per-device sigma to 3.5%. The budget and the variants tried are in the differential IM2 records.

Odd-order product read as differential IM2
------------------------------------------

The fine two-tone deck read 0.81 µV at 3 MHz on the symmetric circuit at reltol 1e-6 and 0.80 µV at reltol 1e-7, where symmetry allows no even-order IM2. The reading was converged, and a run with the RF drive inverted gave the opposite phasor. It is an odd-order product that lands at 3 MHz with this tone plan (4 × 870 − 873 − 3 × 868 MHz). The fine deck now runs the drive upright and inverted and takes the mean, which left 0.01 µV.

Fine deck lost its tolerances after reset
-----------------------------------------

The first fine deck set reltol 1e-6 in its control section, then ran the inverted drive after ``alterparam`` and ``reset``. Six seeded samples read odd parts of 2.4 to 15 µV, where the symmetric circuit has about 1 µV. ngspice's ``reset`` restores the netlist's options, so the inverted run had gone back to the reltol of 1e-4 that the header sets. The decks now set their tolerances again after every reset.

Noise deck failed at fast_hot with eight quad instances
-------------------------------------------------------

With eight instances per quad device, the noise deck's transient operating point stopped at fast_hot with "timestep too small", so the noise figure there had no value. The deck limited the transient's step to 1 ns. At 0.5 ns it runs at every corner, and the figure at tt and slow_cold moves by 0.01 dB.

Trim search chose codes from a leaky bin
----------------------------------------

The trim search deck chose each sample's code from a phasor that it computed in ngspice over the whole linearized window, closing sample included. That sample repeats the phase of the first, so the IF offset (a few mV) and the IF tones leaked about 0.3 to 1 µV into the 3 MHz bin, as large as the IM2 being trimmed. On a test signal with a 5 mV offset the deck chose code 63 where 51 was right. The first seeded record at tt was therefore simulated at wrong codes. The deck now leaves out the closing sample and chose 51 on the same test signal. The record was not run again with the corrected deck, and ``make trim-im2`` also prints the code projected from the tone script's own phasor.

Trim improvement short of 15 dB
-------------------------------

The median improvement of the differential IIP2 by the trim was aimed at 15 dB or more over seeded samples at tt. Two attempts are recorded.

1. First circuit, four instances per quad device: 1.8 dB median, projected on the trim line (see "Trim could not reach the natural IM2").
2. Eight instances per quad device: 4.2 dB median simulated at the codes the deck chose, and 9.8 dB median (4.4 dB lowest) projected at the best codes, over 12 samples (see the differential IM2 records). Four of the 16 samples were not run, for lack of time.

The natural IM2 with eight instances lies within 21° of the 0°/180° line, and the trim acts along 20°/200°, because the common-mode path that the load trim acts on has a phase lag of its own. The part across the trim line stays after trim. A third attempt, aligning the phase of that path (shorter tail sinks turned it by 10° at a cost of 1.7 dB of gain), or a second trim in quadrature, has not been made.

Trim sweep stopped on a missed row and then lost its sample runs
----------------------------------------------------------------

The first ``make trim-im2`` stopped after its nine runs of codes 0, 32 and 63, because ``signoff sim`` exits with an error when any row misses, and the sweep's ``--at code=0,32,63`` made the trim reach row judge code 32 as well. The sweep now reads and checks every run folder instead of trusting the exit status. Its reuse option then deleted the finished sample runs when the report was made again, so the seeded record rests on the report that the run had written, kept in the differential IM2 records. Reuse now keeps every run folder.

First drawn core failed DRC
---------------------------

The first full drawing of the core broke three rules of the kit's deck. The switches' pSD regions lay 0.18 µm apart at the 2.4 µm column pitch (pSD.b), the NWell enclosed the well tie by 0.5 µm where the thick oxide asks for more (NW.e1), and the jog from each trim array's tap line met the line at a corner only (M2.a and M2.b). One pSD region now covers the whole row of switches, the NWell and ThickGateOx reach 1 µm past the tie, and the jog overlaps the tap line.

Quad tracks coupled the RF and LO nodes unequally
-------------------------------------------------

The first drawn core gave a differential IM2 of 53.8 µV at code 32 without mismatch (fine deck, tt), where the schematic gives 0.03 µV. That is a differential IIP2 of +47 dBm from the layout alone, and fifty times the trim's half span. Every quad row had its tracks in the same order, IFN, IFP, EP, EN, BP, BN from top to bottom, and each track couples most to its neighbours. The extraction gave 12.3 fF from EN to BP but 1.9 fF from EP to BP, and 8.2 fF from EP to IFP but 1.3 fF from EN to IFN. RF that reaches one LO node unequally mixes with itself in the quad, and the product lands at the IF differentially. The four rows now use four track orders, one for each symmetry of the circuit (RF with IF, LO with IF, and both exchanged), and a grounded strap separates the emitter straps from the base straps. The same pairs then read 3.13 and 3.12 fF, and 4.21 and 4.03 fF.

Extracted core ran fifteen times slower
---------------------------------------

The gain bench took 81 s for 60 ns of transient on the extracted core against 5.5 s on the schematic. Two causes each cost about half. Magic extracts each of the 126 trim units and the 252 switch fingers as a separate OSDI device, where the schematic has one instance with m= per bit. It also leaves the body of every rppd as its own net, held by signoff with 1e15 Ω, and 142 such near-floating nodes slowed the time step. Lumping the units alone brought the run to 48 s, and removing the floating bodies as well to 5.5 s. ``layout/lump_units.py`` now writes the netlist that the models configuration simulates, with each body's capacitance split equally onto its two terminals and each bit's units lumped. It keeps 98.6% of Magic's capacitance, and signoff checks it against the schematic in LVS.

Trim reach row read the layout's own IM2
----------------------------------------

The trim reach row took the differential IM2 at code 0, which on the symmetric schematic is half the trim's span. On the extracted core it also holds the layout's own IM2, and at fast_hot that lay against the trim's direction, so the first complete CI run on the extracted core read 0.155 µV against the row's 0.6 µV at fast_hot (0.81 µV at tt). The trim itself was not short of reach. The row now takes half the change of the differential IM2 from code 0 to code 63, from a deck of its own, with the same limit.

CI takes longer than 20 minutes with the extracted core
-------------------------------------------------------

The first complete CI run on the extracted core took 39 minutes on 8 cores, against 8.5 minutes on the schematic before the fine deck. signoff runs the benches one after another, each with its runs in parallel. The idle bench has 61 runs (30 offset samples and the headroom rows at both temperatures and LO levels), and each took about 3 minutes with eight runs at once, against about 1 minute on the schematic, for 168 CPU minutes. The fine two-tone deck of the trim reach row ran about 15 minutes per corner with three cores busy. Leaving the 28 shorted quad dummies out of the simulated netlist took a fifth off each idle run, and the trim reach deck now runs two codes at reltol 1e-5. A larger step limit in the idle deck gave no gain, because its steps are set by the truncation error. The idle deck then moved to the trapezoidal rule at trtol 10 and ends 0.95 µs after the reference arrives, which halves its CPU time (46 CPU minutes for CI's 61 runs, measured with a third of the cores busy elsewhere) and moves a mismatch sample's offset by at most 0.08 mV. The trim reach row left its own deck for the paired deck in the model bench. The model bench and the planted fault that reruns it at tt added about as much as the idle bench saved, and CI took 23 min 27 s. The model bench's mismatch copies then lost their gmin stepping (see below), its session at tt dropped a run that repeated the first, and the planted fault moved to a row read from a run of the copies alone (10 s in place of 302 s). CI on a clean clone of commit 6ce9cc4 then took 14 min 51 s on 8 cores, with the spec check at 850 s. Two other savings were tried in scratch runs and not adopted: a settle of 250 ns in place of 500 ns in the two-tone and paired decks saved 13% of their CPU but moved the single-ended IIP2 by 0.3 to 0.4 dB and the trim's half span by 3 to 5% (tt and fast_hot, extracted core), and the KLU solver in the idle deck saved 0 to 16% while the kit notes that it does not work for every simulation.

Planted fault's build failed when both faults were drawn at once
----------------------------------------------------------------

A CI run failed with the fault ``trim_bits_exchanged`` reported as a failed build, not a catch. signoff builds the two faults of the core side by side, and both copies of ``layout/core.py`` loaded the kit's PCell library at once. That library writes a preprocessed module under a fixed name in the temporary folder and deletes it after loading, so one drawing deleted the other's file and stopped with ``FileNotFoundError``. The earlier CI runs had passed by timing alone. The layout script now gives the library a temporary folder of its own for each run, and the drawn GDS is unchanged (compared with KLayout's LayoutDiff).

Model's IM2 lost in the solver's current tolerance
--------------------------------------------------

The first model runs read a differential IM2 of 5 to 37 µV at 3 MHz on one instance with a 1% load mismatch, where the balancing-factor relation gives 1.19 µV, and the reading changed with every change of tolerance or step. Two causes were found. The truncation-error control cut the 25 ps step near the switching edges, so the grid was no longer uniform and the exact bins caught the edges' spectrum. With a fixed 10 ps step (and trtol 1000 so that the step is never cut) the grid stays uniform. Even then the 2 mA tail current left errors of 0.2 to 0.4 µV, since the outputs sit 0.7 V from ground and the solver's current tolerance scales with the 1 mA through each load. The model's second-order runs now leave the tail current out, which only shifts the DC level in the model, and read 1.189 µV at 10 ps and at 5 ps, with 0.001 µV on the symmetric instance. The bench checks the number of time points of every run.

Tcl takes nan for a number
--------------------------

The first session reader of the model bench accepted ``nan`` and ``inf`` as numbers, because ``string is double`` takes both. Its test with a garbled line caught it. The reader now accepts finite decimal numbers only.

ngspice altermod set only the first parameter
---------------------------------------------

``altermod`` with several parameters on one line set only the first and left the rest unchanged without a message, so the first corner run of the model kept the typical load and LO amplitude. The model bench now alters one parameter a line.

Trim chosen at tt does not hold its improvement at fast_hot
-----------------------------------------------------------

The model's 5th-percentile differential IIP2 improves by 30.9 dB with the code chosen and held at tt, but by only 9.25 dB at fast_hot with the same codes (model bench, ``signoff sim signoff/mixer.toml model --corner fast_hot``, extracted core). The switches' VBE offsets are set by the devices' saturation-current ratios, so they grow with absolute temperature (1.33 mV sigma at 27 °C, 1.77 mV at 125 °C), while the LO amplitude at the bases falls from 0.40 to 0.36 V. The duty-cycle imbalance that the code cancelled at tt is about 1.5 times larger at fast_hot, and the trim's resistor ratio does not move with it. An LO amplitude that rises with absolute temperature would keep the imbalance constant, but it needs a bias of its own for the LO buffer, which has not been designed. The project's own stretch row and goal on the improvement at every corner stay unmet.

Model's trim vector larger than the transistors'
------------------------------------------------

The model's half span of the trim lies above the transistors' by 1.84 dB at tt, 0.50 dB at slow_cold and 2.40 dB at fast_hot (model bench in ``signoff run signoff/mixer.toml``, paired deck at reltol 1e-4, extracted core), so the project's own row of 2 dB misses at fast_hot. The phase agrees within 4°, once the paired deck runs at reltol 1e-5 (``make model-compare``). The model attributes the whole single-ended IM2 at the outputs to the transconductor's common-mode current, which passes through the loads and so through the trim. The transistors' trim reaches only about 82% of the single-ended IM2 at tt and 76% at fast_hot, so the rest comes from a mechanism that the load trim does not scale, such as an output-side nonlinearity of the quad or of the loads. That mechanism has not been identified or modelled.

Trim reach deck read 47% high at fast_hot
-----------------------------------------

The trim reach row read 1.453 µV at fast_hot from a deck that ran codes 0 and 63 one after the other at reltol 1e-5, where a deck with both codes in one netlist reads 0.989 µV at reltol 1e-5 and 0.998 µV at reltol 1e-6 (extracted core, no mismatch). Each run had its own time steps, so their numerical errors of a few tenths of a microvolt did not cancel in the difference. The row now takes the half span from the paired deck in the model bench, at about half the CPU time. The row was met either way.

Block copies took minutes to find their operating point
-------------------------------------------------------

The model bench's 40 mismatch copies of core and transconductor took 66 s at tt, most of it in a second DC analysis of the same session, and 4 min at fast_hot on an idle machine (10 min in CI). At slow_cold and fast_hot the kit's npn13G2 leaves the first Newton iterations with a NaN temperature, and ngspice falls back to gmin stepping, whose time grows faster than the netlist: 1.3 s for four quad copies, 6.5 s for ten, 4 min for forty. Node sets, more iterations, a shunt resistance and source stepping did not help. The copies now run as four decks of ten side by side, each with its own seed, in one sweep of two points that drives the quad pairs and the transconductor together; at fast_hot the four decks finish in 15 s. The sigmas changed with the new draws, from 1.77 to 1.82 mV for the pair offset at fast_hot (``signoff sim signoff/mixer.toml model --corner fast_hot``, extracted core).

Planted fault caught by one set of draws only
----------------------------------------------

The planted fault ``quad_units_lumped`` lumps each quad device's eight instances into one with m=8, so they share one mismatch draw. It was caught by the row on the trim's improvement at tt, which fell from 30.9 to 8.4 dB (limit 10 dB) with the 40 copies in one deck. With the copies split into four decks the same fault gave a pair offset sigma of 3.36 mV and an improvement of 11.9 dB (model, whose instance without mismatch reads 0.001 µV of differential IM2), and passed, so the catch had rested on one set of draws. The fault now fails the project's row ``switch_offset_sigma``: the trim's range of at least 1% covers the balance at 2.2 sigma only while a pair's VBE offset sigma stays within 2.0 mV at the typical LO amplitude, against 1.37 mV for the circuit and 3.36 mV under the fault (``signoff run signoff/mixer.toml --only faults``, whose fault run was read and whose clean-design rerun was stopped).

Quad conducted above BVCEO at power-up
--------------------------------------

With the supply ramped at fast_hot and 125 °C, one quad instance carried over 10 µA at a collector-emitter voltage of up to 2.59 V (idle bench with a sense copy of each quad device, extracted core), against the 1.4 V minimum BVCEO of npn13G2. The tails came up with VBN within tens of nanoseconds and held the emitters near VSS, while the clamp held VBQ until VLOCM passed 0.6 V. When VBQ rose, the bases drove a quad whose collectors still sat at VDD.

The tails now follow VBQ. The replica holds the tail reference at 1% until a copy of its diode conducts, that is until VBQ, delayed as the bases are, has charged to its level, and only then lets it ramp to full current. The attempts below led there. Each figure is the largest VCE while a device carries over 10 µA an instance, from scratch runs of the idle bench at fast_hot (extracted core) unless named.

1. A release that copies the diode current through a PMOS mirror, with the replica's sink still on VBN, read 2.42 V. The hv PMOS that fed the tail reference leaked enough at 125 °C to hold the tails at a fifth of their current while VBQ charged, and the LO swing charged the emitter nodes in pulses of 20 µA an instance.
2. A hard hold, a release switch and the LO tail on the released line read 2.47 V. The quad still charged the emitter nodes as VBQ rose, about 12 µA an instance at 13 mV/ns. A 3 pF decoupling capacitor on VBQ halves that slope.
3. With VBQ already at its final level, the tails' ramp crossed 1.4 V between about 0.16 and 0.4 mA, at any ramp speed: the collectors fall only with the current, and the emitters sit one small VBE below the bases. Part of the replica's sink now follows the tails, so VBQ comes down as the tails come up and the emitters stay high while the current is small (1.44 V before, 1.30 V after, with two of three units; half the sink in the final circuit).
4. The release came while the bases still lagged VBQ by 0.14 V through their 10 kΩ bias resistors (1.44 V). The detector now sees VBQ through the same delay.
5. With the reference taken away, the tails fell over 70 ns while VBQ stayed up, and the quad passed through the same region backwards (1.59 V). A fall is safe only when it is fast, since the collectors then lag behind. KILL now follows VBN through a sensing device, and pulls the tails' gates to VSS within nanoseconds.
6. With the reference 300 ns late the release fired at once (2.60 V), because REL started low with no bias to pull it up. A weak pull-up now holds it high.

Emitters above 1.32 V before the tails' release
-----------------------------------------------

With the replica's sink following the tails, the emitters rose to 1.41 V at fast_hot and -40 °C before the release, since the quad carried almost no current while VBQ sat at its level without sink (scratch runs of the idle bench, extracted core). A cascode on the sink, added to match its drain to the reference, first had its gate on VLOCM, which charges slowly, so the sink stayed off however it was split. The cascode's gate now sits on IREF, and half the sink stays on VBN, which holds VBQ lower before the release. The largest emitter level is then 1.28 V on power-up, and 1.31 V when the reference goes and the LO buffer's drains rise through the coupling capacitors into the bases.

Operating point lost with the release detector
----------------------------------------------

With the first release detector, the gain and two-tone decks no longer found their DC operating point at tt and slow_cold: gmin and source stepping failed and ngspice fell back to a transient operating point (scratch runs, extracted core). The detector's copy of the replica diode pulled its node REL down against a pull-up of 6 µA while it wanted 50 µA, so it sat in hard saturation, and the inverter after it switched GO with a gain of several hundred. The copy now feeds a PMOS diode, which keeps it out of saturation, and a mirror of its current develops GO across 100 kΩ, a soft decision. Dynamic gmin stepping then completes at every corner and at fast_hot at -40 °C. The copy now carries the diode's full 50 µA into TAP, which lifts VBQ by about 0.1 V and lowers the quad's average VCE to 0.67 V at tt.

Idle window too short once the tails wait for VBQ
-------------------------------------------------

With the release, the tails and the LO tail reach their current some 300 ns after the reference at slow_cold, where they used to follow it within tens of nanoseconds. At 0.95 µs after the reference the supply current read 4.77 mA at slow_cold against 5.49 mA after 2.95 µs, and 5.24 against 5.59 mA at tt (scratch runs of the idle bench, extracted core). The idle bench then stopped 1.45 µs after the reference, within 1% at tt and 2% at slow_cold, for about 1.5 times the CPU of the old run (its runs changed again, see the note on CI's time below). A release at a lower threshold or a faster ramp settles sooner but leaves less margin under BVCEO at the start of the ramp.

LO buffer did not limit at -3 dBm
---------------------------------

A single hv pair could not limit at -3 dBm at 125 °C, because the hv NMOS reaches a gm/ID of only about 15 /V there and a wider pair adds drain capacitance. A first two-stage cut (preamplifier of 120 µm at 1.0 mA, limiting pair of 160 µm at 1.8 mA) read 0.947 at fast_hot for A_LO at -3 dBm over 0 dBm (``lo`` bench, extracted core). About ten resizings then stalled near 0.967, because charge on the limiting pair's common source adds a current that grows with the LO drive. A smaller pair (100 µm) and a smaller cascode (10 µA/µm) fixed it. Taking the cascode's gate from VLOCM through a resistor pulled VLOCM down by up to 0.11 V, and a cascode replica at half the cascode's density left the sink 50 mV under VBN, both replaced by a PMOS-fed replica at 12.5 µA/µm. With the preamplifier's sink on the released tail line, its common source coupled into that line at twice the LO rate (ratios 0.972 and 1.030 at tt), so its gate now has a 10 kΩ and 2.4 pF filter. The two stages invert the LO, so the limiting pair's gates are crossed.

Noise deck stopped at fast_hot with the two-stage LO buffer
-----------------------------------------------------------

With the new LO buffer, the noise deck's 50 ps step of the LO pins to their crest stopped its transient at fast_hot with "timestep too small" in a quad device. The step became 250 ps. With the narrower release switch that step stopped the transient at fast_hot again, and the CI run of commit f8618ad measured the stretch row at tt and slow_cold only (signoff noted it, and the row was already listed as missed). The step is now 1 ns, with the operating point taken 3 ns after it begins: 17.43 dB at fast_hot, and 0.02 dB lower than with 250 ps at tt and slow_cold (scratch runs, extracted core). A step limit of 0.2 ns with the 250 ps step also ran, but moved slow_cold by 0.11 dB.

Quad above BVCEO after a short reference dropout
------------------------------------------------

With IREF away for 30 ns and back, the supply up, a quad instance carried 10 to 12.6 µA at up to 2.17 V at fast_hot and 125 °C (scratch runs of the idle bench, extracted core), while the 400 ns pause of the project's row read 1.38 V. KILL clamps VBQ within the dropout, and when the reference returns VBQ recharges from about 0.35 V with the tails at their hold level. At 125 °C the hold lifts the tails to about 10 µA an instance, and the emitters sit far below the collectors until VBQ is up. The first three attempts took the release switch's leakage for the cause of the raised hold, and the fourth found the real one:

1. KILL now also empties the LO tail's gate, through a weak device so that its drains lift the bases less. The LO had kept swinging the bases through the dropout. 2.17 V became 1.98 V.
2. A hold of 2.5% in place of 1%, to keep the emitters higher: 2.08 V, since the tails then carry more while the collectors are high.
3. A narrower release switch (8 µm) and 4.2 pF in place of 3 pF on VBQ, to cut the leakage and the emitters' charging current: 1.97 V.

4. The leakage was not the cause. With the release switch's source held at VSS while GO is low, so that the switch leaks nothing, the case still read 2.025 V. The waveforms showed the tail reference VBTD at 75 mV through VBQ's recharge, against 20 mV at power-up, because the LO tail's gate VBTL (the large gate of its 1.3 mA sink) kept about 0.1 V after the dropout. XMLD, weak on purpose, could not empty it in the 40 ns that KILL is high, and through XRL it fed the tails' gates. A second weak pull-down on VBTL now conducts for as long as the release is off. Its gate sits on TSRC, the release switch's drain, which stays near VDD until the switch conducts. The case reads 1.369 V at fast_hot and 125 °C and 1.303 V at tt and 125 °C, and the power-up, the late reference and the 400 ns pause stay under 1.371 V at every corner (``signoff sim signoff/mixer.toml idle`` at tt, slow_cold and fast_hot, extracted core). A first cut drove the pull-down from an inverter on GO, with the same figures, but in a sign-off run one of the 30 offset samples found no operating point. Any added device shifts the mismatch draws of the devices after it, and with the gate on TSRC another sample failed in the same way. The HBT model's temperature goes NaN in the first Newton iterations of some samples, A nodeset on GO and TSRC rescued those samples but left three runs at ss MOS, wcs passives, -40 °C and 2.625 V without an operating point, so the idle bench now starts Newton near the quad's typical levels (a nodeset on VBQ, the bases, the emitters and the collectors). With it all 30 samples and every run at the crossings converge without the transient fallback, and the transition figures equal those of runs without the hint. XMLH's gate sits near 0.3 V in operation, and its leakage moves the steady state at fast_hot a little: the gain fell from 10.70 to 10.69 dB and the trim's half span rose from 1.476 to 1.495 µV (sign-off run of commit 2e4d292 against the CI run of commit 9b36c90).

CI took 59 minutes with the transition rows
-------------------------------------------

The rows on the quad's VCE and on the lv pairs through the bias transitions brought the idle bench to 79 runs, each a supply ramp of 1.45 µs or, with a pause of the reference, of up to 2.9 µs. The CI run recorded for commit 4e4e128 took 3525 s on 8 cores, against a bound of 25 minutes. The idle bench alone took 178 CPU minutes at tt (``signoff sim signoff/mixer.toml idle --corner tt``, 24 min 46 s on 8 cores), 120 of them in the 30 offset samples, which ran the whole power-up although they read only the settled state. The runs of the operating point (supply current and offset samples) now start from the DC operating point with the supply and the reference up and stop after 250 ns, which leaves the supply current 0.5% above its value after 3 µs (the old deck read it 0.7% low) and a sample's offset within 0.003 mV. The pause runs start there too, with the pause at 150 ns. A transition is followed for 800 ns after the reference last arrives when it comes late or back from a pause, and for 600 ns on a supply ramp with the reference on time: in runs of 1.43 µs at every corner, at -40 and 125 °C, the VCE's peak came at most 340 ns after the reference on such a ramp and at most 570 ns after it otherwise, and later than 500 and 700 ns the VCE lay at least 0.28 V under the peak and falling. A run through a transition prints its VCE figure only when its last 100 LO periods lie 50 mV under the peak, so a slower release fails the row in place of passing unseen. The deck also moved to reltol 1e-3, which took a third off its CPU time and moved the figures by under 0.1 mV (peaks) and 0.002 mV (offset). The power-up row now takes the LO at +3 dBm, where the peak is highest at every corner and temperature, and so shares its runs with the lv pairs' row. The idle bench at tt then took 36.2 CPU minutes (6 min 42 s on 8 cores), with the figures within 2 mV of the old deck's under the same conditions, except the 30 ns pause at 125 °C, which read 1.426 V in place of 1.412 V since it now starts from the settled operating point, and the supply current 1.2% higher (scratch runs and ``signoff sim``, extracted core).

A first cut of these changes (operating point stopped at 300 ns, pause at 300 ns, 800 ns after every transition) brought CI on a clean clone of commit f8618ad to 33 min 31 s, with the idle bench at 116 CPU minutes over 85 runs. In that run the model bench's paired deck at each corner (two copies of the mixer, 1.5 µs at reltol 1e-4 with gear) took 20 to 21 minutes among the other runs and started only after the offset samples, and its runs at slow_cold and fast_hot each repeated the same two-tone deck at tt. With the operating point stopped at 250 ns, the supply ramps followed for 600 ns and the power-up row on the lv pairs' runs (six fewer runs), CI on a clean clone of commit 9b36c90 took 10 min 41 s, with the idle bench at 28.8 CPU minutes over 79 runs and the spec check at 580 s. The shorter runs explain only part of that difference, and the cause of the rest was not established. The CPU minutes are each run's time from its deck to the last line of its log, so they grow when the machine is shared. The model bench still repeats the two-tone deck at tt in its runs at the other corners.
