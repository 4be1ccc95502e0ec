Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification followed. Each row gives the failing case that was shown, its severity, the fix that
went into the plan or the design, and the test or run of this project that covers it. Where the
part that will cover a case is not built yet, the row says so and names it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary bit drawn as one cap_cmim of 2^k unit areas loses the perimeter term of the
       missing edges, about 9% on the MSB, a -1.8 LSB step at mid-scale.
     - Blocks code_error
     - Bit k is 2^k instances of one 1.14 um unit and C_T is one more, typed out by
       ``cells/make_cdac.py``.
     - ``dc`` at tt, ss_cold and ff_hot (cap corners wcs and bcs), and
       ``test_committed_array_has_binary_unit_counts`` in ``tests/test_model.py``, which reads the
       unit counts from the committed netlist. The model takes its bit weights from the same count.
   * - R2
     - With PD reaching the bias only through the synchroniser, the bias had 250 ns before the
       first MSB strobe, against its own 300 ns start-up budget.
     - Blocks wakeup
     - PD drives the analog gating directly through ``arran_pdbuf``, and the first sample after
       PD lasts 6 cycles.
     - ``wake`` at every corner, which also prints ``bias_start_ns``, and ``bias``.
   * - R3
     - Gating the whole analog rail turns the PMOS switches on in PD and joins VREF to VIN.
     - Blocks pd_current
     - Only the bias, preamp, latch and strobe buffer are gated. Switch drivers and PMOS wells
       stay on AVDD, with pd_a holding every switch off.
     - ``pd`` at ff_hot with CLK running and VIN at mid-scale, and the leakage tables in
       ``doc/design_notes.md``.
   * - R4
     - Controller levels below AVDD leave PMOS gates partly on.
     - Blocks pd_current
     - DVDD and AVDD are one supply on separate pins. Bridges take their levels from ``{dvdd}``
       and drive a DVDD inverter (``arran_outinv``) in front of every analog input.
     - ``pd`` at ff_hot. The bridge settings in ``benches/controller.inc`` were read.
   * - R5
     - PD or reset in mid-conversion flags a code read from a dead comparator, or leaves the
       sequence in an illegal state.
     - Blocks wakeup
     - PD and RST_N synchronisers as in the second review's case 1 below.
     - ``make rtl-test`` (PD in every cycle of a conversion, short PD pulses, RST_N released on
       each CLK phase), ``reset``, and the cocotb bench ``logic`` against the model.
   * - R6
     - A tail current that rises with temperature empties the preamp's headroom at 100 C and
       1.08 V.
     - Costs margin
     - The preamp budget holds at 1.08 V at 0 C and at 100 C.
     - ``noise`` prints the preamp's output common mode and pair VDS. Run once outside CI with
       ``signoff sim signoff/arran.toml noise --corner ff_hot --at vdd=1.08``: 0.625 V and
       0.198 V. At ss, 100 C, 1.08 V (``--corner ss_cold --at temp=100``): 0.735 V and 0.364 V.
   * - R7
     - A 4 um^2 input pair gives even odds of failing the offset row on a 30-sample estimate.
     - Likely fails offset
     - Total sigma of 2.96 mV or less, with pairs of at least 10 um^2 each.
     - ``offset``, 30 samples at three corners. The 200-sample make target is not yet written.
   * - R8
     - The SNDR budget was 2 dB optimistic, and a sampler sized only to settle spreads its
       delay by 18 ns over the swing.
     - Costs margin
     - Budget restated at 55.5 dB, comparator noise of 0.3 mV or less, sampler spread of 2 ns or
       less at ss_cold.
     - ``noise`` at every corner and the sampler block bench. The model's SNDR is not yet built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PD reached the controller only through two flops clocked on CLK. PD asserted just after
       the strobe of bit 1 let DRDY rise with bits read from a dead comparator, and a PD pulse
       between two edges was never seen.
     - Blocks wakeup
     - Both synchroniser flops are set asynchronously by PD and released on CLK. Their output
       resets the conversion state and DRDY asynchronously.
     - ``make rtl-test``: PD asserted in each of the 16 cycles, and pulses of 1 to 3 cycles and
       shorter than a cycle on both phases.
   * - 2
     - VIN at mid-scale hides a late MSB decision, since dropping the MSB there costs 1 LSB. At
       0.6 V the same fault costs 257 LSB and a whole conversion.
     - Blocks wakeup
     - The wake bench releases PD six times: mid-scale on both CLK phases, 25% and 75% of VREF,
       and 16 LSB either side of mid-scale. It reports the worst case.
     - ``wake`` at every corner, and ``tests/test_wake.py``.
   * - 3
     - No block owned the order of the hold phases, so a routed controller's skew could close a
       bit switch before the top switch opened.
     - Blocks code_error
     - The controller sends one registered hold signal with the bits already preset. The
       transistor sequencer ``arran_sequencer`` opens the top switch, then the VIN gates, then
       closes the bit switches, each step waiting for the previous gate to turn off.
     - ``benches/blocks/sequencer.sp`` (non-overlap gaps at three corners) and ``dc``.

Review of the first circuit
---------------------------

The netlists, benches and waveforms of the first circuit were read, and the whole of CI was run
again on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The offset bench ramped the top plate over 300 strobes: 79 s a sample alone, 90 samples a
       run, more than half of CI's CPU time.
     - Costs the CI aim
     - Two bisections of the top-plate level, each test strobe after a forcing strobe from the
       other side, 34 strobes a sample with 0.031 mV resolution. Five samples at tt agree with
       the ramp bench within 0.06 mV, at 15.2 s of CPU a sample against 110 s.
     - ``offset`` at three corners, 30 samples each, and ``doc/mismatch.md``.
   * - C2
     - The noise estimate left out the latch's input pair.
     - Costs margin
     - The latch is evaluated alone at a small-signal point of its own, referred through the
       preamp's gain and added in root-sum-square. The deck includes the three schematics itself
       and says that its figure is a schematic estimate.
     - ``noise`` at every corner.
   * - C3
     - The wake-up reference was the second conversion after release, so a converter wrong twice
       in a row passed.
     - Blocks wakeup
     - Three conversions follow each release. The reference is the first that starts sampling
       2 us or more after release, and the reader refuses a span without one.
     - ``wake`` at every corner, and ``tests/test_wake.py`` (two equal wrong codes give a wake of
       3.4 us).
   * - C4
     - The sequencer's non-overlap gaps were never run with mismatch.
     - Blocks code_error
     - Every gap stayed positive in 30 samples at ff_hot and at ss_cold, so the sequencer was not
       changed.
     - ``benches/blocks/sequencer.sp`` with 30 samples, recorded in ``doc/mismatch.md``.
   * - C5
     - The CDAC's comment named the wrong plate and a parasitic that the kit's model does not
       have.
     - Costs margin
     - The comment names the TopMetal1 and Metal5 plates. ``arran_analog`` carries estimated
       bottom-plate parasitics (0.3 fF a unit plus 5 fF of wiring a plate) and 30 fF of top-plate
       wiring.
     - ``dc`` at every corner.
   * - C6
     - Whole-converter runs took 713 to 830 s under a full run.
     - Blocks the next parts
     - reltol=1e-3 for every converter deck, in ``benches/converter.inc``, checked against
       reltol=1e-4 on the top plate at every strobe of two conversions at ss_cold and ff_hot. In
       the clean-clone CI run dc took 367 to 391 s and dc2 382 to 394 s, under the 420 s budget,
       and wake 454 to 480 s, over it (on ``signoff/pending``). The whole run took 19 min 47 s
       and 112 CPU-minutes.
     - The README's run-time table, from the clean-clone CI run.
   * - C7
     - ``.ci/run`` reinstalled python3-venv, which upgrades python3 on this image.
     - CI side effect
     - ``.ci/run`` installs only the packages that are missing.
     - ``.ci/run`` on a clean clone.
   * - C8
     - No command showed Arran convert.
     - Usability
     - ``make convert`` converts five inputs at tt on transistors and prints each code as it comes.
     - The README's quick start.
   * - C9
     - A converter transient stopped with "Timestep too small" at some inputs.
     - Blocks any new bench
     - The reported case did not recur on the landed tree. Two other aborts, both during a latch
       regeneration, were studied (``doc/design_notes.md``, Simulator settings) without finding
       an option that removes them, and an operating-point failure was traced to the floating top
       plate and fixed with rshunt. The trim of the top switch's injection keeps the project's own
       inputs away from metastable decisions.
     - ``benches/overrange.sp`` (the reported case), run with ``signoff sim`` at every corner,
       since no row uses it. Open for inputs that nobody chose and listed on ``signoff/pending``.

Review of the plan for the drawn core, the model and the flow
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The start-up fault would no longer reach what is simulated once the core is drawn, and a
       layout patch leaves the built GDS as it was.
     - Blocks CI
     - ``tests/faults/startup_gate.patch`` makes the same slip in the bias schematic and the layout
       script, and its entry rebuilds the GDS. The dropped latch via sits in
       ``signoff/comparator.toml`` with a build step.
     - Both ``[[fault]]`` entries in ``signoff run``.
   * - P2
     - Nine to twelve whole-converter runs of 713 to 830 s cannot fit the 30-minute aim.
     - Costs a session
     - A budget of 420 s a whole-converter run, measured once at the end: met by dc and dc2, missed
       by wake (454 to 480 s). With the agreement runs added, twelve runs overlap and every one
       takes 454 to 696 s, while the whole CI run takes 21 to 24 minutes and 135 to 149
       CPU-minutes. The
       budget's miss is listed in ``signoff/pending``.
     - The README's run-time table.
   * - P3
     - ``at`` cannot cross the passives' corners, and ``vdd`` alone splits the one supply.
     - Costs margin
     - The supply and temperature crossings run with ``at``, and the passive crossings from a
       development configuration. The row ``preamp_headroom_hot_low`` holds the headroom at ff,
       100 C, 1.08 V on a deck that has no second supply.
     - ``doc/crossings.md`` and the row.
   * - P4
     - The noise deck breaks when the core becomes one flat cell.
     - Costs margin
     - The deck includes the three schematics itself.
     - ``noise`` at every corner.
   * - P5
     - The code error at ss_cold (0.867 LSB) came from an offset that put the code transitions at
       the code-centred inputs.
     - May block code_error
     - One CDAC unit from the top switch's NMOS gate onto the top plate cancels the PMOS
       injection. The offset moved from -1 to -2 LSB to 0 LSB at every corner, and the code error
       to 0 LSB.
     - ``dc`` at every corner, and ``make dc-mismatch`` (8 samples at tt and ss_cold).

Review of the model, the controller and its flow
------------------------------------------------

A reviewer who had no part in the work read the specification, the plan, the earlier reviews,
the controller's change, the flow and its bench, the cocotb bench and the model with its benches,
and timed the routed controller with OpenSTA. No converter deck and no ``signoff run`` was run
for the review, and no gate-level simulation was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The controller bench was committed before the model that it imports, so a clean clone of
       that commit could not run it.
     - Blocks logic_bench
     - The model landed in the next commit, before any CI run.
     - ``logic`` in the clean-clone CI run.
   * - M2
     - PD 1 to 2.5 ns before the edge that ends a conversion clears the trial bits before the
       cycle count (0.2 ns against 0.9 ns at the slow corner), so DRDY could rise with a code
       that mixes cleared and decided bits.
     - Costs margin
     - The code is loaded from a copy of the decided bits taken one edge earlier, which PD does
       not clear, and DRDY and the code load share one decode of the cycle.
     - ``make rtl-test`` and ``logic`` for the function. The window itself needs a gate-level run,
       which was not made.
   * - M3
     - The flow bench checked only the derate lines, so a lost input or output delay would have
       left a positive slack from an internal path.
     - Costs margin
     - ``benches/flow.py`` runs ``check_setup`` and fails on anything beyond pd and rst_n lacking
       an input delay.
     - ``flow``, and ``tests/test_flow_report.py``.
   * - M4
     - The hold check on cmp falls on the previous falling edge and bounds nothing.
     - Cosmetic
     - The SDC says that cmp is held after the capturing edge by the latch's SR stage.
     - Reading of ``flow/constraint.sdc``.
   * - M5
     - The model's sample time was four cycles, against the RTL's five.
     - Cosmetic
     - Five cycles (312.5 ns). No figure moved, since the residue is below e^-67 either way.
     - ``model`` at every corner.
   * - M6
     - The route count left out antenna pin violations.
     - Cosmetic
     - They are counted with the net violations.
     - ``flow``, and ``tests/test_flow_report.py``.

The reviewer worked the model's top-plate equation, its decision sense, kT/C, the injection
charge, the offset's sign, the linearity and SNDR code, and the DRDY change through PD in every
cycle, and found them sound.


Review of the built converter
-----------------------------

A reviewer read the cells, benches, layout script, model, controller and flow of the converter
as built, ran one short block simulation, computed the routed controller's power with OpenROAD
on the database of a clean-clone CI run, and ran CI again on a clean clone. The GDS itself was
not read.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every DC input sat on a code centre and the top-switch trim set the offset to 0 LSB, so
       code_error, dc2 and the agreement read 0 at every corner and could not see an error
       under half an LSB.
     - Costs margin, hides faults
     - The 16 DC inputs and the six wake inputs sit a quarter LSB off their code centres,
       alternately above and below (``model/dcset.py``, ``benches/wake.sp``). An ideal converter
       reads 0.467 LSB on the set, so an error of a quarter LSB in either direction moves a code.
     - ``dc``, ``dc2`` and ``wake`` at every corner; ``tests/test_dcset.py``.
   * - D2
     - The controller's clock ran through power-down. The routed controller drew 54.3 uW from
       DVDD at typical with PD held and CLK running, and 67.3 uW converting, and no bench
       counted DVDD.
     - Blocks the headline
     - PD stops the clock with the kit's sg13g2_lgcp_1 on the inverted CLK, enabled by (not PD
       and RST_N) or DRDY from the pins. Eight group gates below it open only in the cycles
       where their registers change, and no gate has a clock tree. DVDD converting is measured
       from a gate-level workload on the routed netlist, and DVDD asleep on the kit's cell
       transistors.
     - Rows of the project's own: controller_power, controller_gate_level (``flow``),
       controller_asleep and controller_asleep_switching (``asleep``) at every corner; ``make
       rtl-test``; the planted fault ``clock_gate_reset_only``.
   * - D3
     - Every bench drives VREF from an ideal 0.8 V through 10 ohm, and no run tried the higher
       impedance of a user's on-die reference.
     - Costs the datasheet
     - Not in this release. The sweep of the VREF source and the datasheet's VREF requirement
       come with the drawn array, and the item is listed in ``signoff/pending``.
     - None yet; ``vref_source`` in ``signoff/pending``.
   * - D4
     - The wake bench slept 1 us between releases, and no release started from the state that a
       long power-down leaves (plates near ground, top plate near AVDD at ff_hot).
     - Blocks wakeup
     - PD is high from time zero, so the operating point is the floating plates' leakage
       equilibrium at the corner being run, and the first release starts from it. The deck
       prints the top-plate and plate voltages of that state.
     - ``wake`` at every corner.
   * - D5
     - The offset row never ran at ss, 1.08 V and 100 C, where the preamp's gain is least (5.01).
     - Costs margin
     - 30 fixed-seed samples of the extracted core there: \|mean\| + 3 sigma 9.194 mV, 23% under
       12 mV, so neither the latch pair nor the preamp gain was raised.
     - ``make offset-slow-hot``, recorded in ``doc/mismatch.md``.
   * - D6
     - 141 CPU-minutes of 150, and the agreement bench repeated the dc bench's transistor run.
     - Blocks the next drawn block
     - The dc bench is one command bench: the DC set runs once on transistors and the model
       converts it from block decks at the same corner, so code_error, active_current and
       model_agreement come from one run. The agree bench is gone. The bit switches' shared
       inverters were not made leaner in this release.
     - CI's wall and CPU time in the README.

Review of the controller power-down plan
----------------------------------------

A reviewer read the plan for the controller asleep, the work that carries it, and the built
controller, flow, benches and datasheet, synthesised the controller with Yosys and simulated 315
kit cells at ff, 1.32 V and 100 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the gate's enable from PD alone, PD 10 ns after the edge that raises DRDY closes the
       gate before the edge that clears DRDY, so DRDY stays high through power-down. With the
       gate as the code register's only enable, PD in the high half of cycle 15 loads DOUT from
       an abandoned conversion.
     - Blocks the interface
     - The enable is (not PD and RST_N) or DRDY, so the clock runs until DRDY is low, and the
       code register keeps last_bit as its load enable beside its own gates.
     - ``make rtl-test``: PD and RST_N asserted in every cycle and released on both CLK phases
       (128 cases), DRDY high for exactly one cycle a conversion, DOUT changing only with DRDY.
       Dropping the last_bit load enable is not caught there, because in a zero-delay run the
       gate already blocks that edge.
   * - S2
     - The whole macro asleep cannot reach 0.5 uA at ff_hot on a live DVDD, since the flops
       alone leak microamperes there, and a 5 uA controller row would be thin.
     - Blocks that goal
     - The controller asleep is held to 10 uA at every corner, with code 0 in CI and code 1023
       once outside it. The whole macro asleep (AVDD, VREF, VCM, and DVDD with the output
       inverters) is a goal with no bound until a switched controller supply comes.
     - ``asleep`` at every corner; the goal macro_asleep_ua; the code 1023 runs in
       ``doc/design_notes.md``.
   * - S3
     - A transient of 2,254 MOS over 1.6 us took 169 s of CPU at ff_hot and stopped with
       "Timestep too small" without gear.
     - Costs CI time
     - The asleep deck starts from an operating point with PD high and RST_N low, releases
       RST_N, and averages four whole CLK cycles after two of settling, with gear.
     - ``asleep``; its CPU time in the README.
   * - S4
     - Built by the flow bench in its own folder, the routed netlist would be another bench's
       result, and an RTL fault would leave it unpatched.
     - Blocks the faults check
     - ``make`` builds the routed controller and its CDL in ``build/flow``. The flow and asleep
       benches read it, and the flow bench fails when it is missing or older than the RTL or
       the flow's files. The gate fault's build reruns the flow.
     - The faults check of ``signoff run signoff/arran.toml``.
   * - S5
     - Every flop sits behind the gate, so a registered enable deadlocks, and with the gate's
       latch open while CLK is low the first gated falling edge would come 0.5 to 1.5 cycles
       after a release.
     - Costs margin
     - The enable comes from the pins. The gate runs on the inverted CLK, so its latch is open
       while CLK is high and the first gated edge is the first falling CLK edge after a
       release, as without a gate: the wake path stays at 19 cycles.
     - ``make rtl-test`` checks that no register but the synchronisers' first stages changes
       at the first gated edge after a release; ``wake`` at every corner.

The planted fault named in the plan, the core gate enabled by RST_N alone, was found to pass
the 10 uA row at every corner, because the group gates keep the flops idle in PD (5.04, 4.07
and 9.02 uA). The row controller_asleep_switching, on the clock's share of that current, catches
it at every corner.

Review of the clock-gated converter
-----------------------------------

A reviewer read the changes that gated the controller's clock, the asleep deck, the DC set, the
configuration, the pending list and the design notes, with a clean-clone CI run on a second
machine of the same kind.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model's offset at ff_hot was -0.30 LSB, from 0.50 fC of top-switch injection measured
       with a 0.5 ns ideal gate edge, while the transistors' lay within 0.25 LSB of zero, so eight
       inputs converted one code lower in the model and the agreement read 1 LSB.
     - Costs margin
     - ``benches/blocks/model_array.sp`` drives the top switch from the converter's own sequencer
       (hold through an output inverter, the drawn sampler, array, bank and core) and takes the
       injection from the top node's charge before the hold edge and after the bank has settled
       the plates. The dc bench prints the top plate's error at the last decision of every
       conversion beside the model's (row top_plate_agreement, 0.1 LSB). It is met at tt and
       ff_hot and missed at ss_cold, where the transistors' error grows by about 0.02 LSB a bit
       cycle after the first decision and the model's does not; the cause is not found and the
       row stands on ``signoff/pending`` with its three attempts in ``doc/design_notes.md``.
     - ``dc`` at every corner (top_plate_agreement and model_agreement).
   * - E2
     - dc and dc2 set the controller's outputs to their reset levels for the operating point,
       convert and overrange did not, and a failed operating point silently becomes a transient
       one.
     - Costs robustness
     - The ``.ic`` lines moved into ``benches/converter.inc``, so every converter deck starts from
       the same state. With the drawn leaves the operating point of dc and dc2 still falls back
       to ngspice's transient operating point at ss_cold; their codes are those of the other
       corners' runs.
     - Every converter bench; the transient fallback at ss_cold is in ``doc/design_notes.md``,
       section Simulator settings.
   * - E3
     - The same tree took 19 min 56 s and 94.5 CPU-minutes on one machine and 30 min 19 s and 112
       CPU-minutes on another, and the drawn leaves add extraction and larger netlists.
     - Costs CI time
     - The long-sleep release runs as ``wake_sleep`` beside the wake bench under the project's
       row wakeup_long_sleep (1.5 us). The configurations run side by side in ``make test``, the
       core's dropped-via fault stays in a configuration of the core alone, and the converter
       decks set abstol to 100 pA, which halved the runs at ff_hot. Each run's and each
       extraction's cost is in the README.
     - The clean-clone CI run's wall and CPU time in the README (commit 8ace2f1: 24 min 53 s and
       125.3 CPU-minutes). Running the fault copies side by side made the CI run of e6913a5 fail:
       two KLayout runs at once lost the kit's PCell library, which each recipe now shields with
       a temporary directory of its own (``doc/design_notes.md``, section Drawn leaves).
   * - E4
     - ``doc/mismatch.md``'s DC set over mismatch was made with the code-centred set, and
       ``doc/crossings.md`` before the clock gate.
     - Costs trust in the documents
     - Both were run again on the drawn converter.
     - ``make dc-mismatch`` and ``make crossings``, recorded in ``doc/mismatch.md`` and
       ``doc/crossings.md``.

Review of the plan for the drawn leaves
---------------------------------------

A reviewer read the plan's sections on the drawn leaves and the model, the built cells,
benches, model and core layout script, signoff's manual pages, and the kit's cap_cmim PCell,
model and extraction rules, and ran one AC sweep of the top node at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The model read unit counts from arran_cdac's instance lines and refused anything else, so
       an extraction with renumbered devices and coupling capacitors stopped it; the half-bit
       fault's build rewrote only the netlist; arran_cdac had no port for dummies.
     - Blocks dc, the model and the faults check
     - ``model/arran.py`` reads each plate's units and coupling to top, and the plates' and top's
       loads, from arran_cdac by net, skipping dummies with both plates on avss. arran_cdac has
       an avss port. ``layout/cdac.py`` takes its unit counts from ``cells/make_cdac.py``, and the
       half-bit fault's build is ``python3 cells/make_cdac.py && make layout``.
     - ``tests/test_model.py`` (an extraction with renumbered devices, dummies and coupling
       capacitors; a unit not on top; a garbled capacitor); the half-bit fault caught by sndr.
   * - A2
     - Extraction and larger netlists could break the CI budget, since signoff's manual gives 2 to
       3 minutes for 256 MIM units and each fault copy that redraws the array extracts it again.
     - Blocks CI
     - Timed: ``signoff extract`` takes 1.1 to 1.3 s for the array (1,156 cap_cmim, 78 coupling
       capacitors) and 0.9 to 1.9 s for each other leaf. The simulations carry the cost.
     - Each extraction's and run's time in the README.
   * - A3
     - At the first decision the top node's capacitance beside the array (90 to 280 fF over its
       range) makes the model's constant wrong by up to 11 LSB.
     - Blocks E1 as first written
     - The comparison is at the last decision, where the top plate is back within about two LSB
       of VCM.
     - ``dc`` (top_error_lsb and top_error_agree_lsb).
   * - A4
     - No drawing can hold the top plate under 5% of the array, since the core's input pair
       alone holds about 170 fF.
     - Costs time
     - The budget is what the drawing adds to the top plate beside the bit plates (straps to
       avss, dummies, trunks), against the 55 fF of estimates that it replaces: 52.8 fF. The
       straps' 217 fF to each unit's own plate scales every weight alike and counts as array.
     - Row cdac_top_load in ``signoff/drawn.toml``; the model's attenuation in ``dc`` and ``model``.
   * - A5
     - A common-centroid array holds about 1.2 fF a unit of plate-to-plate coupling, so the MSB's
       load and VREF's charge grow.
     - Costs margin
     - The budget is 1.5 fF a unit to everything but the top plate. Over the whole array it is
       0.655 fF a unit, and p9 to p6 meet it (0.32 to 1.37 fF), while p5 to pt do not (1.52 to
       13.6 fF), because their trunks run some 60 um from the centre to the edge. The MSB settles
       in 9.9 ns at ss_cold against 15.6 ns, and VREF's charge is in the datasheet.
     - ``cdac`` in ``signoff/drawn.toml`` (each plate's figure); bank_settle; the VREF sweep.
