Design review
=============

The plan was reviewed before any cell was built, and its findings D1 to D15 are kept here with the test or run that covers each in this project. A finding whose covering part is not built yet stays open, and its part stands in ``signoff/pending``. Later reviews of the plan and of changes to it are added below, with their own identifiers.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - serious
     - At ff, 1.32 V, 125 C with bcs resistors the detector draws 30 to 34 uA against the 25 uA limit. RB falls to 0.6 times typical, and a diode MB at VDS = VGS makes M1 carry 1.45 times its current.
     - Corner ff_hot_high in the locked limits. MB runs at the drain voltage of M1, and the sizing code models the mirror at both drain voltages and the rhigh temperature coefficient, about 10 uA at tt.
     - ``current`` row at ff_hot_high, sizing test against the ``op`` bench (detector quad)
     - open
   * - D2
     - serious
     - At reltol 1e-5 the -60 dBm response reads 6400 to 7000 V/W against a true 4700 to 5000 V/W, so flatness reads 2 dB on a good design. A smaller time step doesn't show it.
     - Every RF transient at reltol 1e-7 and vntol 1e-9, the difference formed in one expression, and a guard that reruns -60 dBm at reltol 1e-8 within 1 %.
     - test of the ``power`` deck at two tolerances (detector quad)
     - open
   * - D3
     - serious
     - A quad transient at reltol 1e-7 costs 0.1 to 0.15 s of one core per simulated ns, which put CI past 60 minutes on two cores.
     - One stepped ``power`` transient, 100 ns ``response`` and ``mismatch`` runs, spread rows at tt and ff_cold_high only in CI, bench times measured on the extracted quad.
     - ``doc/ci_time.md`` from a timed clean-clone CI run, so far for the primitives only (detector quad benches open)
     - open
   * - D4
     - serious
     - CI ran ``make test`` and ``make signoff`` only, so on a clean clone signoff found no GDS, the failures fell under pending rows, and CI was green. A patched generator with no rebuild changed no built file.
     - ``.ci/run`` runs ``make all`` first, the layout check fails for a configured cell with no GDS, and every ``[[fault]]`` has a ``build`` step.
     - clean-clone CI, ``tests/test_layout_check.py`` (missing GDS), ``build = "make layouts"`` on both faults of ``signoff/primitives.toml``
     - closed
   * - D5
     - serious
     - A bare ``NAME:*`` row in the project's pending list covers nothing and fails the run, and later milestones' rows would block every tag.
     - The locked list keeps ``NAME:*`` as permission. The project's list names each miss as NAME:CHECK or NAME:CHECK:ITEM, milestones are proven by ``signoff run --release`` and recorded in ``doc/releases.md``.
     - ``signoff run signoff/primitives.toml`` ends SIGNOFF OPEN on exact rows in CI. ``doc/releases.md`` waits for milestone 0.1.
     - open
   * - D6
     - serious
     - OUT - REF has 14 to 18 mV of offset sigma at zero drive, about 6 LSB at 3 sigma of a 128 mV converter, while the square-law range ends near 15 mV.
     - Ladder from REF + 64 mV to REF - 192 mV with a 16 mV LSB, and the system subtracts the zero-drive code. Reworked by the second review (C1, C3).
     - combined quad and converter bench at zero drive and at full scale (flash converter)
     - open
   * - D7
     - serious
     - The primitives did not fit their users: an NMOS-only pair, a four-port resistor array and a one-output mirror, while the converter needs a PMOS pair and 17 taps and the followers need their own mirror outputs.
     - Generators take device type, output count and taps. The signed-off cells include ``pair_large`` (PMOS), ``mirror_large`` (four outputs) and ``resistor_array_large`` (17 taps).
     - those cells in ``signoff/primitives.toml``. The pair generator takes the device type. ``pair_large``, ``mirror_large`` and ``resistor_array_large`` are not built yet.
     - open
   * - D8
     - minor
     - A 3 uA follower driving 15 comparator gates (about 1.1 pF) slews at about 1.9 V/us, short of full scale in a 50 ns clock.
     - Comparator input devices of about 2.4 um2, and follower current and input pair sized from a combined bench with a full-scale step and kickback.
     - combined bench (flash converter)
     - open
   * - D9
     - minor
     - A dummy rule that asked for gate, drain and source of each end dummy on the ring net passed only broken diffusion, which no longer evens out the edge.
     - A dummy is the outermost gate with its gate tied off and both diffusions on one net, and it may share its inner diffusion with the first active finger.
     - ``tests/test_layout_check.py`` on ABBA rows whose dummies share the source diffusion
     - closed
   * - D10
     - minor
     - RL mismatch was left out of the spread budget. rhigh adds about 0.9 % against the quad mean, which takes the -40 C spread to 0.76 dB before the error of a 40-sample sigma.
     - Sizing includes rhigh mismatch and targets 0.6 dB at -40 C.
     - ``spread_*`` rows at ff_cold_high (detector quad)
     - open
   * - D11
     - serious
     - An end dummy that shares a drain diffusion and is only gated off leaks into that drain. At ff and 125 C it gave 11.3 mV of pair offset and 6.2 % of mirror error.
     - Rows end in a source diffusion, and a dummy's two diffusions share one net, so it is shorted or fully off. The layout check requires it.
     - ``pair_offset_small`` and ``pair_offset_medium`` at every corner (at most 25.1 uV, at ff_hot_low, from ``signoff run signoff/primitives.toml`` at commit 1964e9d), the layout check and its test of a dummy on a drain. The mirror rows are not built yet.
     - open
   * - D12
     - serious
     - One figure name for three cells can't feed a sampled row, and one row over three cells lets a pending row hide a regression in another cell.
     - One figure and one row per cell.
     - ``benches/primitives/pair_dc.sp`` prints ``offset_small_uv`` and ``offset_medium_uv``, one value a sample
     - closed
   * - D13
     - serious
     - Nothing tells a common-centroid layout from a plain one, because the kit's models have no gradient and extraction none either. With "c" extraction the resistor row sees no wiring.
     - The layout check compares the centroids of every device in a cell within one grid step, a fault reorders ABBA to AABB, and the arrays are tried with "rc".
     - ``tests/test_layout_check.py`` (centroids one grid step apart, in both orders) and the ``aabb_order`` fault. The arrays are not built yet.
     - open
   * - D14
     - serious
     - No binding row holds the matching the converter relies on. A ``pair_large`` of half the planned area has about 2.8 mV of offset sigma and passes every systematic row.
     - Binding ``pair_sigma_large``, at most 2 mV from 40 samples.
     - ``pair_sigma_large`` (``pair_large`` not built yet)
     - open
   * - D15
     - serious
     - The mirror row holds outputs at the reference's drain voltage, where the drain-voltage error is zero by construction.
     - The binding row stays a layout row. Each mirror's ratio error at 0.3 V and 0.6 V is a stretch row, and the drain-voltage error belongs to each user's rows.
     - stretch rows in ``signoff/primitives.toml`` (mirrors not built yet)
     - open
