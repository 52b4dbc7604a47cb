Design review
=============

The plan was read against the specification before any design work, again
after the first transistor cut, and a third time after the drawn path and the
model were built. Each reading worked concrete cases by hand, with short numeric
scripts and, in the third, from the built netlists and records. Each finding
below was fixed in the plan. The last column names the test or run that covers
it, and says where that part is not built yet.

Still open:

- R19 and R20: the latch is built and no switch moves inside its own window,
  but at N=2 on the slow corners the switches settle about 320 to 340 ps
  before the next window against 400 ps (``elk_loom:spec:code_margin`` in
  signoff/pending), and the latch's block deck counts failures at slow_hot
  for a code step earlier than the routed logic can make
  (``swdrv_latch_slow_hot``).
- R22: at N=4 on the slow corner the routed logic's code comes after the
  latch has opened, so settle there still follows the delay
  (doc/notes/timing-code-delay.md).
- R28: CI is over its 240 CPU-minutes (``ci_time``).
- With the latch the model's agreement on one tone sample is outside 3 dB
  (``elk_loom:spec:model_agreement``).
- R30 leaves the resistive full scale at slow_cold open (``rc_fullscale``).
  The crossed corners have not been run on this design (``corners``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - frame rose on the same edge as load[N-1], so in d_cosim path N-1 could
       load the next frame's sample. Every fourth slot was then wrong by up to
       31 LSB.
     - high
     - frame rises in the middle of slot N-1 from a falling-edge stage, and
       path N-1 loads from a shadow register copied on load[0].
     - func bench (each slot must play the sample its frame edge wrote, in
       every mode), the logic bench's latency check in every mode, and
       flow_hold_slack.
   * - R2
     - The rank was written one slot before load[0], which leaves negative
       setup slack at the slow corner with the clock tree.
     - high
     - Every register-to-register transfer has at least 1.5 slots.
     - flow_setup_slack, timed in every mode at the slow and fast corners.
   * - R3
     - A 64-sample tone record put every bin on a harmonic alias and hid the
       timing tones.
     - high
     - 188 slots with J=85, 16 points a slot, interleaving tones from the
       error record, harmonics from the output with the ideal codes' spur
       beside them.
     - tone bench, and tests/test_spectrum.py (ideal codes below -90 dBc,
       1 % gain error within 0.5 dB of its formula, 2 ps shift within 1 dB,
       the 850 and 474 MHz labels).
   * - R4
     - A 1.5 ps skew budget failed the five-sample tone row 9 to 18 % of the
       time.
     - medium
     - Each edge's skew at most 0.8 ps (1 sigma), systematic at most 1 ps.
     - interleave_850 over five samples (tone bench), and the model's
       characterisation, which prints both lines' edges of every path.
   * - R5
     - One skew per path in the model missed the pulse-width error between
       the two edges, and bench elements placed ahead of the DAC moved every
       mismatch draw.
     - high
     - The model takes both crossings. Every deck instantiates X elk_dac
       first.
     - Every deck in benches/ and every characterisation deck starts with
       Xdac. The tone bench fails when the characterised full scale and the
       tone record's differ by more than 3 %. model_agreement, and
       tests/test_model.py (a pulse-width error on one path gives the
       gain-type tone).
   * - R6
     - At DC the ring holds no token, so the DC benches passed no path or
       every path.
     - high
     - Static test mode (hold, hsel) passes one path and dumps the others.
     - linearity and headroom benches (each path held in turn), func with
       hold low.
   * - R7
     - Headroom budgeted at slow_cold only, while VDSAT and the switch drop
       grow with temperature.
     - high
     - Source VDSAT at most 0.22 V and switch drop at most 40 mV at slow_hot.
     - headroom bench at slow_hot.
   * - R8
     - model_agreement bounded only model minus transistors from above.
     - medium
     - The row bounds the signed difference at -3 and +3 dB, and a
       characterisation that misses a crossing fails.
     - model_agreement, and tests/test_characterise.py (a missing crossing,
       a missing sweep point and a garbled file fail).
   * - R9
     - d_cosim's default 1 ns output delay moved a path's code inside its own
       slot at N=2.
     - medium
     - Output delay set to 0.3 ns.
     - func bench, which counts any code edge inside a path's own slot.
   * - R10
     - A tone exactly on the channel centre let an ideal four-bit DAC pass the
       SNDR row.
     - high
     - SNDR counts the DAC's own in-channel error plus six-bit quantisation
       noise taken as white.
     - sndr row, and tests/test_model.py (an ideal six-bit DAC gives 56.8,
       57.9 and 58.7 dB at N=2, 3 and 4, within 0.2 dB of 57.0, 58.1 and
       58.8, because the tone's amplitude is 31.5 LSB rather than 32; a
       five-bit DAC gives 6 to 6.4 dB less).
   * - R11
     - The delay from load[k] to the code pins is not constrained. At N=2 on
       the slow corner a slow register and an unbudgeted clock tree can move a
       path's code into its own slot while every register-to-register slack
       stays positive, and d_cosim's fixed 0.3 ns delay hides it from func.
     - high
     - The flow must constrain load[k] to code with propagated clocks, in each
       mode, to N-1 slots less the driver and path settling, and the d_cosim
       delay at each corner must come from the routed result.
     - The flow bench prints the load-to-code slack of every mode at both
       corners and the routed code delay, which sets the d_cosim delay of
       the benches at each corner. The bound misses at N=2 on the slow
       corner (flow_setup_slack in signoff/pending).
   * - R12
     - The settling pattern 63, 0, 63, 0 at N=4 gives every path a constant
       code, so no switch ever moves and a path that is 0.8 LSB unsettled
       still passes.
     - high
     - The settle pattern is 63, 0, 63, 0, 0, 63, 0, 63, so each path's code
       inverts every frame, and the error is taken against the same path's
       static level for that code. The codes come from the logic, so the
       static level is the slot-end level of the same deck at a quarter of
       the rate, where every node has settled.
     - settle bench, and tests/test_settle.py.
   * - R13
     - No bench checked full-scale current or output polarity, because every
       figure fitted a gain that may be small or negative.
     - high
     - func prints the full-scale current from the signed best-fit slope in
       the known loads, and the fullscale row holds it to 4 mA within 10 % at
       every corner.
     - fullscale row on the func bench, and tests/test_func.py.
   * - R14
     - A single clocked gate is transparent for half a clock, and the ring's
       enable settles up to 272 ps after its edge at slow_hot, so at N=2 and
       N=3 the output edge would follow the ring chain again.
     - high
     - The wide clocked stage is the slave of a master-slave pair whose master
       is transparent on the opposite phase, so its enable settles well
       before the firing edge in every mode.
     - benches/blocks/timing/ring_mismatch.sp (spread of every line edge over ten seeds), func at every corner in every mode, interleave_850 over five samples.
   * - R15
     - Retiming moves each pass window against the ring's phase, while frame
       and load[k] still came from the ring, so at N=2 on the slow corner the
       codes could move inside a path's own slot.
     - high
     - frame and load[k] are taken at the same latency as the retimed
       windows.
     - func in every mode at every corner, with the routed code delay. flow_setup_slack and flow_hold_slack in every mode.
   * - R16
     - During make-before-break the current splits between pass and dump, so
       the output edge depends on both lines. Retiming the pass line alone
       left the effective edge at 1.0 to 1.4 ps sigma.
     - medium
     - Both lines are fired from the same clock edge by their own wide
       stages, and the skew budget holds for both lines' edges.
     - benches/blocks/timing/ring_mismatch.sp prints the spread of both lines' on and off edges. The model takes all four crossings of each path, and model_agreement compares it with the transistors on five samples.
   * - R17
     - The keep-alive sources were in no block and no drawing, and their
       current lowers the output, which the headroom figure did not include.
     - medium
     - The keep-alive sources belong to elk_path, are drawn in the dummy
       ring, and carry at most 190 uA a side.
     - LVS of the drawn elk_path (signoff/elk_path.toml), settle and settle_extracted, and the headroom rows, which run with the keep-alive in place on the extracted path.
   * - R18
     - CI was allowed 60 minutes once the layout, model and flow are in, and
       the drawn path adds several hundred devices to every run.
     - low
     - CI stays within 30 minutes on 8 cores and 200 CPU-minutes, measured on
       the extracted path. Benches are made faster first, and a locked row's
       samples stay in CI.
     - .ci/run prints its wall and CPU time; the linearity deck sweeps only the held path, and the tone deck runs at reltol 3e-4 (doc/notes/tone-tolerance.md).
   * - R23
     - Tone and model records were sampled at points, 16 a slot. A 1 ps skew
       on one path gave no timing tone at all with no output pole, and with a
       15 ps pole read from 11 dB low to 8 dB high, depending on where the
       edges fall on the grid.
     - high
     - Both records are the mean over each sixteenth of a slot, the
       transistors' integrated from the simulator's own time points and the
       model's from its step responses in closed form.
     - tests/test_model.py and tests/test_tone_bench.py: a 1 ps skew on one
       path at eight grid positions with poles of 0, 15 and 30 ps gives its
       closed-form timing tone within 0.3 dB, in the model and through a
       synthetic transistor record. The tone bench's records on five
       samples, doc/notes/model-agreement.md.
   * - R19
     - At N=2 a path dumps for one slot, so with the routed logic's 0.735 ns
       at the slow corner its codes reached the switch drivers 45 to 53 ps
       before its next window and settled inside it, which the slot-end
       readings did not see.
     - high
     - A transmission-gate latch ahead of each whole switch driver, opaque
       while its path passes and transparent in hold mode, clocked from the
       pass line's taper in elk_muxdrv. load[k] rises at the opening of
       window k and frame one slot earlier.
     - benches/blocks/timing/swdrv_latch.sp (no switch moves while the latch
       is closed, at typ, fast_cold and slow_hot); the code_margin row
       (func's code_margin_ps at xp and xn of every cell, every mode and
       corner); func's switch-edge check inside each window and its pattern,
       in which every thermometer bit falls; flow_setup_slack and
       flow_hold_slack.
   * - R20
     - The load-to-code bound left the switches 250 ps before the next
       window against the 400 ps budget, and load[k] lags the window's
       opening.
     - medium
     - One bound from load[k] in each mode: N·T less the load's lag, the
       latch and driver delay and 400 ps, with the latch's closing as the
       minimum.
     - flow_setup_slack and flow_hold_slack in every mode at both corners
       (flow/constraints.tcl), and the code_margin row, which measures the
       same margin at the switch gates.
   * - R21
     - frame and load[k] drove an XSPICE bridge with no input capacitance.
     - medium
     - Every whole-circuit deck places the routed logic's clock pin and wire
       capacitance, which the flow prints, on frame and each load.
     - benches/include/stimulus.spice, and func at the slow corners.
   * - R22
     - settle's figure followed the one code delay chosen.
     - medium
     - The latch sets when the switches move where the code arrives before it
       opens.
     - settle and func at typ and slow_hot with the d_cosim delay at the
       flow's minimum and maximum (doc/notes/timing-code-delay.md).
   * - R24
     - The clearance rows printed the plan's distance whatever the record
       held, and at 850 MHz the whole channel lies inside the carrier's bin.
     - medium
     - The tone bench fails when an error tone above -60 dBc lies on a bin
       that the plan does not predict; the model's 6144-slot records measure
       the clearance from the error spectrum.
     - tests/test_tone_bench.py (a tone on an unpredicted bin at 188 slots
       withholds the clearance) and tests/test_model.py (a tone one bin from
       the carrier at 6144 slots reads a negative clearance).
   * - R25
     - func and settle signed off a path that never passes.
     - high
     - Both fail when an active path shows no slots of its own.
     - tests/test_func.py and tests/test_settle.py, with one pass line held
       low at N=2 and N=4 and a path dead in the full-rate record only.
   * - R26
     - Tests of worst-of picks could not fail, the flow ignored unconstrained
       endpoints, and the logic bench passed when its latency check compared
       nothing.
     - medium
     - Figures are parsed by exact name, every worst-of pick is tested with
       unequal values in both orders, the flow counts unconstrained
       endpoints, loops and clock problems, and the logic bench counts its
       compared edges.
     - tests/printed.py and the tests that use it, tests/test_flow.py,
       tests/test_logic_bench.py.
   * - R27
     - The datasheet named machine paths, carried an earlier verdict and
       judged the stretch row itself.
     - medium
     - Run folders relative to the runs given, the run named by commit and
       signoff's version, a stretch figure shown as printed.
     - tests/test_datasheet.py renders it from a temporary folder and finds
       no absolute path.
   * - R28
     - CI used 466 CPU-minutes, about four hours on two cores.
     - high
     - KLU in every deck but the noise run, reltol 1e-3 for the nominal tone
       runs, settle's static levels from operating points, the
       characterisation's DC sweep over 15 codes, and no model
       characterisation on the nominal tone run.
     - The per-bench CPU table of the clean-clone run
       (doc/notes/ci-budget.md); ``ci_time`` in signoff/pending while it is
       over 240 CPU-minutes.
   * - R29
     - The drawn path carried 4.4 mA through a 1 um Metal2 vss trunk and
       single Via2 cuts on np, and 4.25 mA through 0.4 um dump and output
       drops, 2 to 10 times the kit's current density. Extracted with
       resistance, its full scale fell by 16.8 % at typ and 19.0 % at
       slow_cold.
     - high
     - Every current-carrying wire, via array and contact group is drawn for
       twice its worst DC current. The drawing script prints each one's share
       of the kit's limit from what it drew and stops above 50 %.
     - The current table of layout/elk_path.py (make layout), the planted
       fault drop_single_cut in signoff/elk_path.toml, and the resistive
       extraction in doc/notes/layout-current.md.
   * - R30
     - A 2 mV rise budget would move the full scale by 1.9 %, and 22 via cuts
       at the kit's largest 20 ohm drop 4 mV at each change of layer.
     - medium
     - The unit sources sit within 1 mV of the vss pin and within 0.5 mV of
       each other, via arrays are sized at the kit's largest resistance, and
       the drawing script stops when a net's drop passes its budget.
     - The drop column of the current table, and the resistive linearity and
       full-scale runs at typ, slow_cold and slow_hot in
       doc/notes/layout-current.md. The full scale falls by 1.03 % at
       slow_cold against the 1 % that the rise budget aims at
       (``rc_fullscale`` in signoff/pending).
   * - R31
     - The four slices met at ideal nodes, with one lumped capacitor on each
       clock line. Drawn as a bus, the clock pair and the output taps would
       add about 4 and 5 ps of systematic skew.
     - high
     - A quadrant floorplan with matched stars for the clock pair, the
       outputs and vbn, each branch an estimated R and C in elk_dac
       (doc/floorplan.md).
     - benches/blocks/timing/ring.sp with equal branches at four corners and
       with one clock branch 20 % longer at typ, and the tone at typ, in
       doc/notes/timing-star-branches.md.
   * - R32
     - With both records averaged, the model's largest interleaving tone read
       0.1 to 6.6 dB below the transistors' on five samples, and its 470 MHz
       offset tone 7 to 12 dB away: a held path's DC level is not what it
       delivers in its slot.
     - high
     - The edge run holds two static codes. Each path's mean slot output
       against its DC level gives a dynamic offset and gain, and each side's
       edges are taken as a function of its current.
     - tests/test_model.py (a dynamic offset gives its offset tone at the
       formula's level, a code-dependent edge gives the tone that a skew of
       its mean does not), tests/test_characterise.py, and model_agreement on
       five samples.
