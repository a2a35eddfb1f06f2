Design review
=============

ANVIL builds IBIS models of the sky130 pads from the kit's schematic netlists and proves each
written model by playing it back against the transistor pad inside signoff. Independent readings
of the plan found the faults below before it was built, and the plan was changed for each. The
last section holds a finding of a reading of the release file. Each
row names the test or run that covers the finding in this repository. Where that part is not built yet, the row names its entry in
``signoff/pending`` instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The typ strong pullup into 50 ohm to ground settles at 1.519 V, below Vmeas, so two correct
       V-t tables never cross Vmeas and the release file would always carry findings.
     - high
     - The crossing rule applies only to tables that straddle Vmeas. A direction rule checks the
       sign of every swing, and the swapped-waveform fault names it.
     - tests ``qa-vmeas-ring-back`` and ``qa-vmeas-dwell``, test ``qa-vt-direction``, and the
       ``waveforms_exchanged`` [[fault]] of ``signoff/anvil.toml``
   * - 2
     - Typ, Min and Max share one voltage column, so per-corner sweeps leave rows with no data,
       and the min pullup column needs Vpad = -4.2 V.
     - high
     - Every corner is swept from -4.2 V to 7.2 V and each table gets one grid of at most 100 rows
       chosen from all three corners.
     - tests ``extract-clamps-shared-grid``, ``extract-clamps-refuse-extrapolation``,
       ``driver-vt-shared-grid`` and ``driver-stop-shared``
   * - 3
     - The finger-doubling fault was judged by the signoff bench, which plays the release file and
       so never sees the fault.
     - high
     - The fault's command plays the rebuilt typ Output model against the reference netlist.
     - test ``netlist-extraction-copy`` (the two netlists are equal in a clean build); the
       ``finger_length_doubled`` [[fault]] of ``signoff/anvil.toml``
   * - 4
     - On a fresh CI checkout ``build/`` was empty and no model was written afresh.
     - high
     - ``.ci/run`` runs ``make test`` and then ``make``, and a [[rebuilt]] entry holds
       ``ibis/*.ibs`` equal to the files just built.
     - ``.ci/run`` on a clean clone and signoff's rebuilt check, recorded in
       ``reports/ci_budget.md``
   * - 5
     - The playback ran three times, the step and extensions were undercounted, and six ngspice
       runs shared two cores, so CI took 51 to 74 minutes.
     - high
     - Playback runs only as the signoff bench, runs are keyed by their deck, and the pool is a
       third of ``nproc`` under signoff.
     - the CI run in ``reports/ci_budget.md``; test ``sim-job-limit``
   * - 6
     - The clamp-counted-twice ratio could fire on correct models if the clamp were small.
     - medium
     - The ratio rule stays for third-party files, and assemble checks that the pulldown plus both
       clamps reproduce the enabled-low sweep within 1 percent.
     - tests ``driver-identity-clean``, ``driver-identity-just-past``,
       ``driver-identity-just-inside`` and ``driver-identity-pullup``; the tests
       ``qa-iv-twice-*`` and the ``clamp_in_pulldown`` [[fault]]
   * - 7
     - The mA-as-A fault relied on the absurd-clamp limit, which depends on the true clamp current.
     - medium
     - The named finding is the load-line end point.
     - tests ``qa-vt-load-line-hand`` and ``qa-vt-load-line-wrong-rail``; the ``current_ma_as_a``
       [[fault]], which raises ``load_line_end_point`` at every corner
   * - 8
     - The common-start rule compared onsets of motion, which differ between fixtures by up to
       90 ps.
     - medium
     - All four tables start at the input edge and the rule compares first-row times.
     - tests ``qa-vt-common-start-majority`` and ``qa-vt-common-start-limit``; the
       ``start_times_differ`` [[fault]]
   * - 9
     - Saving every node made a run about 19 MB and a build 1.5 GB, too large to copy into a
       fault's project copy.
     - medium
     - Decks save only the pad, far end, input and supply currents.
     - test ``extract-ramp-against-dc``, which also holds each of the four typ run folders under
       1 MB
   * - 10
     - The plain gpiov2 Output model missed the voltage bound on both loads, so locked gpiov2 rows
       would keep CI red.
     - high
     - Rows are per cell and enter the lock as models pass. The xres4v2 Input model carries the
       first locked rows.
     - the ``playback_xres`` rows in ``make``; the ``ibis:gpiov2_output/CORNER`` rows of
       ``signoff/pending`` with the figures of the ``playback_gpio`` bench
   * - 11
     - With KLU, two gpiov2 transients stopped and every I-V ramp stalled or failed.
     - medium
     - No deck uses KLU.
     - test ``sim-no-klu``

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - With per-model rows, a first build could write a model that no row judges, and signoff
       would skip its bench.
     - high
     - Binding rows are per cell, on the worst written model, and a test fails when a written
       model's cell has none or a bound is not 1 or 60 mV.
     - tests ``signoff-project-rows``, ``signoff-written-cell-without-binding-rows``,
       ``signoff-written-cell-without-bench`` and the ``signoff-*-bound-*`` tests
   * - 13
     - Leaving a listed model out of the only file left nothing for the replay, the faults and QA.
     - high
     - Assemble writes every built model to the working file, and the release file leaves out the
       listed misses.
     - ``make`` (``build/ibis/work/`` and ``build/ibis/``); the ``finger_length_doubled``
       [[fault]], which plays the listed gpiov2_output model from the working file; the listed
       gpiov2_3state and gpiov2_io models, which the bench plays from the working file
   * - 14
     - A run keyed on its deck alone was answered from the cache after the netlist changed.
     - high
     - Runs are keyed on the deck and the content of every file it includes.
     - test ``sim-key-follows-include``
   * - 15
     - make's own replay of listed misses was a second judge beside signoff and replayed only the
       listed corners.
     - medium
     - Listed models get stretch rows on the same bench, and make only checks that the listed
       corners are exactly the missing ones.
     - tests ``signoff-consistent-run``, ``signoff-listed-model-passes-now``,
       ``signoff-listed-corner-passes``, ``signoff-unlisted-corner-misses``,
       ``signoff-listed-without-stretch-rows``
   * - 16
     - The budget summed wrongly and left out runs, 128 CPU minutes in the worst case.
     - high
     - One extension at most, a long step in the settled tail, and every run counted.
     - ``reports/ci_budget.md``

Cases of the second review of the plan
--------------------------------------

These cases were read from the plan. R1 and R2 were checked with the shortest simulation that
shows them. R3 rested on the plan's own measurements of the plain gpiov2 Output model, and the
``playback_gpio`` bench now measures the same miss (``reports/playback/``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The receiver loads never drive the pad beyond a rail, so an Input model with wrong clamps
       passes. It held: with both clamp tables scaled by 0.1 or set to zero, the 33 ohm and line
       errors did not change by 0.1 mV at any corner.
     - high
     - A third receiver load drives the pad 1 V beyond both rails through 33 ohm under the same
       bounds. ``anvil playback`` of copies of the working file at commit 801176c, with the clamp
       tables scaled by 0.1 and set to zero, measured 98 to 125 mV and 181 to 471 mV on it.
     - test ``playback-overdrive-sees-clamps``; the disabled gpiov2 models on the receiver loads are
       pending as ``ibis:gpiov2_3state`` and ``ibis:gpiov2_io``
   * - R2
     - Vinl and Vinh from one ramp at one corner are not levels that are always read low or high.
       It held: in the ``make`` extraction the xres4v2 rising trip points are 1.70 V (min) to
       1.96 V (max) and the falling ones 1.31 V to 1.46 V.
     - high
     - Every corner is ramped up and down. Vinh is written at or above the highest rising trip
       point and Vinl at or below the lowest falling one, and assemble refuses thresholds that do
       not hold every trip point.
     - tests ``extract-thresholds-extremes``, ``extract-thresholds-vinh-low``,
       ``extract-thresholds-vinl-high``, ``extract-trips-known``
   * - R3
     - The finger fault's command needs a clean gpiov2 playback pass, which the plan's own
       measurements rule out.
     - high
     - The fault's command compares the rebuilt model with the reference pad on the two 50 ohm
       fixtures within 60 mV, and the binding loads stay as they are.
     - the ``finger_length_doubled`` [[fault]], whose command is
       ``anvil playback ... --fixtures --judge`` and whose comment gives this reason

Findings of the reading of the work items
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - A clamp current left in the pulldown makes assemble's identity check refuse the model, so
       no file carries the fault and the rule it names is never raised.
     - high
     - Assemble faults act after assemble's own checks, the identity check refusing a clamp in the
       pulldown is a test of its own, and assemble deletes its old files before writing.
     - test ``driver-identity-clamp-in-pulldown``; the six assemble [[fault]] entries of
       ``signoff/anvil.toml``
   * - 18
     - A falling table that ends at 0 V gives a settling band of microvolts, so the settling rule
       would raise an error on the release file.
     - high
     - Settling is measured in a band of 1 percent of the swing around the final value.
     - tests ``qa-vt-settling-zero-end`` (a table that ends at 0 V, no finding) and
       ``qa-vt-settling-limit``
   * - 19
     - A typ-only re-extraction lacked the min and max columns and the shared stop time, so the
       finger fault's build failed.
     - high
     - A typ-only extraction takes the shared stop time and the min and max runs from the clean
       build's index.
     - tests ``driver-typ-only`` and ``driver-typ-only-without-index``; the
       ``finger_length_doubled`` [[fault]]
   * - 20
     - The deck title and run folder name the model, so the Output and 3-state decks never share a
       run and the 3-state model would cost about 26 CPU minutes more.
     - high
     - Nothing model-specific enters a deck or a run folder, and each model keeps an index of its
       run keys.
     - tests ``driver-run-keys-shared`` and ``sim-pool-frees-first-finished``; the disabled
       playback's cost in ``reports/ci_budget.md``
   * - 21
     - At VDDIO = 3.3 V a threshold of half VDDIO and a fixed 1.65 V read the same, so the input
       buffer mode could not be chosen by measurement.
     - medium
     - Each input-buffer mode is run at VDDIO of 3.0 V and 3.6 V and classified by its slope.
     - tests ``modes-trips-small-cell``, ``modes-roles-small-cell`` and the other ``modes-roles-*``,
       ``modes-file-*`` and ``modes-resolve-*`` tests on a small cell whose trip points are known; the
       mode table in ``reports/netlist/sky130_fd_io__top_gpiov2.md``

Findings of the reading of the third review's changes
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - A waveform that dwells at Vmeas reads a first crossing 170 ps from its model's, so the
       crossing ratio of gpiov2_output at min on 33 ohm falling is 1.86 for two waveforms 0.1 mV
       apart, and a last-passage rule moves by a whole ring period on a touch.
     - high
     - A passage counts only across a band of 1 mV around Vmeas, the crossing time is the last
       time at Vmeas before the waveform leaves the band for good, and both the first and the last
       passage are compared.
     - ``tests/tables.test`` band-passages-dwell, band-passages-ring-back and band-passages-touch;
       ``tests/playback.test`` playback-crossing-dwell-below, playback-crossing-dwell-above,
       playback-crossing-touch-one-side, playback-crossing-ring-back-one-side and
       playback-crossing-clean-unchanged; playback-crossing-flat-dwell is a listed miss
   * - 23
     - Sharing a single-passage crossing with the QA rule eases it, so a ring-back across Vmeas
       goes unseen.
     - high
     - The Vmeas-crossing rule counts band passages, and more than one in the edge's direction,
       or any against it, is a finding.
     - ``tests/qa_vmeas.test`` qa-vmeas-ring-back (finding) and qa-vmeas-dwell (no finding)
   * - 24
     - A budget kept in CPU minutes cannot see idle cores. The one-process pool under signoff left
       every stage's CPU unchanged and still ran past 60 minutes.
     - high
     - The budget is the wall time of CI on two cores with the default pool, projected to the
       slowest host by the reference runs, beside the CPU of each stage. Work is cut until it
       fits, and an unmet budget stands in the pending list with its projection.
     - tests ``sim-cores-ignore-openmp``, ``sim-cores-under-signoff``, ``sim-cores-anvil-jobs``
       and ``driver-pool-stage-at-once``; ``reports/ci_budget.md`` from a pinned two-core run
       with the default pool; the unmet budget stands in the pending list as ``ci:budget``
   * - 25
     - The six-fixture self-fit passes a weak driver trivially and cannot run on an open-drain
       driver, whose Ku is not solvable.
     - medium
     - The self-fit error is judged relative to each fixture's swing, with fixture resistances
       scaled to the driver's measured resistance, and only the coefficients the model type has
       are solved.
     - pending ``screen:self_fit``

Findings of the reading of the release file
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The release file called its models die-level, named no pin setting of xres4v2_input, and
       implied that Vinl and Vinh hold across its ranges.
     - medium
     - [Source], [Notes], the README and the IBIS report state each.
     - ``ibis/sky130_fd_io.ibs``; tests ``extract-thresholds-notes``, ``extract-thresholds-sentence-named``
