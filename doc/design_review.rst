Design review
=============

The LNA keeps the shunt-feedback noise-cancelling stage of the paper
(Wide-band CMOS low-noise amplifier exploiting thermal noise canceling,
Sections III and V). The first plan combined the X and Y paths with the
paper's source-follower adder. After the findings below that adder was
replaced by a current-mirror adder, in which M3 drives a unity pmos mirror
(M6, M7) into ``out`` and a slow servo sets the injector M5. The probes behind
findings 1 to 15 were short schematic runs on IHP SG13G2 models with ideal
references, so their figures describe a plan and not a sized design. Findings
12 to 15 concern only what the current-mirror adder introduced. Finding 16
comes from a second reading of the plan, in which nothing was simulated, and
its figures are arithmetic. Findings 17 to 22 come from the third probe and
the two searches of the changed plan, with ideal references and, apart from
finding 20, ideal resistors. The source of findings 1 to 22 is Design review
of the first plan, and the changed plan is in wellmatch architecture (The LNA,
Operating point and budgets).

Every NF quoted here comes from the kit's default MOS card (rfmode=0). That
card carries no gate resistance apart from a contact term of under 1 ohm, no
non-quasi-static effect, and has its excess short-channel noise off. The
device tables (Device tables, rfmode) show NFmin 0.35 to 3.3 dB higher at
rfmode=1, which adds the gate resistance, so these figures are optimistic.

The first cell is ``lna_mirror``, the nmos array of M1, M2 and M3, drawn by
the wellmatch tiler, run through the DRC, LVS, PEX and LEF checks of signoff
and through the tiler's own layout check. The device tables and the design
equations with their lcapy derivation exist as well. So does ``wellmatch
size``, which sizes the signal path on the equations, and a transistor-level
schematic of the whole LNA netlisted from that sizing, run by the ``op``
bench at all 45 points. ``.ci/run`` sets RUSTUP_HOME and CARGO_HOME and stops with
a clear message if ``cargo --version`` fails. The ``ac``, ``noise``, ``psrr``
and ``loop`` benches run on that schematic at all 45 points as well. There is
no layout of the whole LNA and no buffer yet. Where the covering test does not
exist, the table names the pending signoff row that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The gate of the follower M3 had to rise above the supply. At ss,
       -40 C, 1.08 V, M2 and M2C need 0.42 V at ``out``, and M3 at 0.7 mA
       with body effect then needs 1.10 V at its gate. Its pmos feed reaches
       only 0.91 V.
     - high
     - The follower is removed. M3 feeds a unity pmos mirror (M6, M7) into
       ``out``, and the DC level of ``out`` is tied to that of X (see 12
       and 13).
     - The ``op`` bench on the sized schematic at all 45 points in
       ``signoff run signoff/lna.toml`` in ``make test`` at e17785f: every transistor keeps at least 50.97 mV of
       Vds - Vdsat (row ``headroom``, MC at ss, 85 C, 1.08 V), with ``out``
       set to 0.58 V at tt. The sizing's own headroom table covers the
       signal path only.
       The ``op`` bench after extraction is not built. Pending as
       ``lna:spec:headroom`` and ``lna:spec:supply_current``.
   * - 2
     - I3 is the small difference I2 - I5 of two large currents. Under its
       cascode M2 sees 0.15 to 0.3 V against 0.6 V at M1, so I2 is only 65
       to 75% of W2/W1 times I1. At ss_fast_passives, -40 C, 1.08 V this
       left 4 uA in M3, which turned off, and NF rose to 4.85 dB.
     - high
     - I5 was first mirrored from a replica of M2 at the drain voltage of M2.
       Since finding 12 the servo sets M5 instead. The device tables gain a
       Vds axis.
     - The ``op`` bench prints each branch current at all 45 points
       (``signoff run signoff/lna.toml`` in ``make test`` at e17785f), and ``wellmatch size`` writes each
       device's current at every point in its headroom table. The tables with
       their Vds axis exist (``wellmatch tables``). In the Monte Carlo run,
       each of the 40 samples of ``nf_mismatch`` runs the ``noise`` bench,
       which also prints ``out`` against ``vref``, the supply current and the
       cancellation gain v(y)/v(x) for a current injected at ``y``
       (``signoff run signoff/lna.toml`` in ``make test`` at 1555fcb). Over the samples ``out`` stays within -2.80 to +10.52 mV of
       ``vref``, the current within 12.805 mA, and the cancellation gain is
       7.495 to 7.776 at 0.1 GHz and 8.268 to 8.600 at 2 GHz (the spread is
       in the LNA datasheet, Mismatch samples). The sizing does not yet
       refuse a design whose ``out`` leaves its window. Pending as
       ``wellmatch:sizing``.
   * - 3
     - Y is loaded. At L = 0.13 um, ro1 and ro4 leave about 450 ohm at Y.
       vY/vX is then -3.8 to -4.5 rather than -7, Zin is 72 to 94 ohm, and
       the ideal gain formula is 1.4 to 1.9 dB too high, which is beyond the
       1 dB prediction limit.
     - high
     - The equations carry gds1, gds4, C_Y and the Miller capacitance of M1.
       M4 is long, and the tables gain an L axis.
     - ``tests/test_derivation.py`` derives the loaded stage with lcapy and
       matches every printed figure of ``wellmatch equations`` but the gate
       block to 1e-6 at seven points (the six of ``points.toml`` and an
       exact match). The ideal forms are derived on the circuit for which
       they are exact, apart from the input pole and the noise rise of
       eq. 13, which are compared with the paper's formulas written in the
       test. Its ``loaded``
       point has Y at 450 ohm, where the unloaded gain and Zin are more than
       10% off. ``wellmatch predict`` (``make predict``, in ``make test`` at
       1555fcb) compares the sized design's gain, NF and cancellation gain
       with the benches at tt and at each corner's worst NF point: gain
       within 0.82 dB, NF within 0.20 dB and the cancellation gain within a
       ratio of 1.024. The stage now carries the drain junctions, the
       conductance at ``out`` and a pmos noise factor, which the lcapy
       circuit carries too.
   * - 4
     - After re-centring, S11 at 2 GHz misses at the hot corners (-9.4 dB at
       ss, 85 C, 1.08 V and -9.5 to -9.6 dB at ff_slow_passives, 85 C).
       The C_X budget had no Miller term for M1, which is about 260 fF.
     - high
     - C_X includes the Miller terms. On the schematic the sizing keeps
       1.5 dB of S11 margin at 2 GHz at the hot corners. The X net is kept
       short in the layout.
     - The ``ac`` bench on the schematic at all 45 points during sizing, and
       again after extraction. No bench yet. Pending as ``lna:spec:s11``,
       ``wellmatch:sizing`` and ``wellmatch:layout``.
   * - 5
     - The noise budget was too hopeful. A short injector without
       degeneration had EF 0.28 at 0.2 GHz with flicker noise, and NF was
       3.04 dB at ss, 85 C on the schematic. Biasing M2 at the density of
       least NFmin (gm/ID near 4) would cost 17 mA for 70 mS.
     - medium
     - M5 is long and runs at high overdrive, which took its share from 15%
       to 3% in the later probe. The density of M2 is chosen by noise per
       milliamp against C_X, and the tables still report the least-noise
       density.
     - The ``noise`` bench with the share of each device at all 45 points on
       the schematic, during sizing. No bench yet. Pending as
       ``lna:spec:nf`` and ``wellmatch:sizing``. The least-noise density is
       reported by ``wellmatch tables`` (``doc/tables.md``).
   * - 6
     - The decoupling of the mirror gate lines sets two rows. With 1 pF, NF
       at tt was 3.58 dB. With the decoupling returned to ``vss``, PSRR was
       17 dB at 10 MHz and 14.6 dB at 500 MHz.
     - medium
     - Each mirror gate line gets at least 10 pF of pmos capacitors returned
       to ``vdd``.
     - A schematic sweep of the value and of the return rail, kept as a
       case (``make cases``, ``doc/lna_cases.md``), and the ``psrr`` bench
       after extraction. On the sized schematic the ``vss`` return fails both
       PSRR rows and only the ``g5`` line's value matters. The bench after
       extraction is pending as ``lna:spec:psrr_10m`` and
       ``lna:spec:psrr_500m``.
   * - 7
     - The quarter-width fault on the auxiliary device may not fail the gain
       row. A copy re-sized around the narrow device loses only about 5 dB
       of its 18 to 20 dB. A copy that keeps I5 fails the headroom check,
       which signoff counts as a crash.
     - medium
     - The narrow width is applied to the sized design after the headroom
       check, with the other devices as sized. There are two entries, one for
       ``spec:nf`` and one for ``spec:gain``. A row the fault does not trip
       stays listed as a miss.
     - The faults ``quarter_width_m2_nf`` and ``quarter_width_m2_gain`` of
       the LNA signoff configuration, in ``signoff run -j 3 signoff/lna.toml`` at adf7b33. Each plants M2 at a
       quarter of its width and finger count in the built schematic with
       ``tests/faults/quarter_width_m2.py``, after the sizing and its
       headroom check. The gain entry is caught by the gain row on the
       schematic (-10.91 dB at worst at adf7b33, and -11.07 dB in ``make test``
       at 1555fcb after attempt 2, all 45 points outside). The NF entry
       cannot catch anything, because the clean schematic already misses
       the NF row, and signoff says "spec:nf fails without the fault too, so
       it can catch nothing". It stays as a listed miss, pending as
       ``lna:faults:quarter_width_m2_nf``. With M2 that narrow the servo
       cannot take M5's current down far enough, so ``out`` sits 381 to
       746 mV above ``vref`` (``signoff sim -j 3 signoff/lna.toml op noise
       ac --schematic --samples 0`` on the planted netlist at adf7b33, with
       NF 11.08 to 14.56 dB). By the ideal gain form the loss of gm2 alone
       would cost about 6 dB, so most of the fall to -10.91 dB comes from
       that loss of the operating point. The layout half is pending as
       ``wellmatch:fault-nf-quarter-width`` and
       ``wellmatch:fault-gain-quarter-width``.
   * - 8
     - With an empty HOME, cargo does not start, because it is a rustup
       proxy.
     - medium
     - ``.ci/run`` sets RUSTUP_HOME and CARGO_HOME and stops with a clear
       message if ``cargo --version`` fails.
     - ``.ci/run`` on a clean clone of main at 8fbe53e, run on 2026-12-23
       with HOME=/nonexistent and with neither cargo nor pyenv on PATH,
       built the crate with its own CARGO_HOME and passed (50 s). Later
       commits are not recorded here.
   * - 9
     - The buffer configuration had a stretch row only. The signoff spec check
       fails such a configuration ("no binding row is measured by a bench"),
       so the buffer could not pass.
     - medium
     - The locked buffer limits gain a binding row, ``cin_ff`` at most
       250 fF, which is the load the LNA benches assume.
     - ``signoff run signoff/buffer.toml``. The run does not exist yet.
       Pending as ``wellmatch:buffer``.
   * - 10
     - The cancellation figure cannot be taken after extraction. Devices are
       renumbered, the fingers of M1 and M2 are interleaved, and a copy
       without M2 has no DC point. The cut also falls from 15.4 dB at
       0.5 GHz to 7.8 dB at 2 GHz.
     - low
     - The ``cancel`` bench injects an AC current at ``y``, uses node
       voltages alone and reports the worst value over the band.
     - The ``cancel`` bench on the extracted netlist. No bench yet. Pending
       as ``wellmatch:cancel-bench``.
   * - 11
     - In the follower design the 0.7 mA of M3 held IIP3 near -21 dBm, and
       tones close to the target would clip on each cycle.
     - low
     - The follower is removed, and the output devices carry milliamps. The
       two tones are applied at two levels, both at -40 dBm or below, and the
       3:1 slope is checked.
     - The ``ip3`` bench. No bench yet. Pending as ``wellmatch:ip3-bench``.
   * - 12
     - At 1.08 V a replica cannot bias the injector. The diode gate of M5 had
       to sit at 9 to 79 mV, out of reach for a cascoded replica at the drain
       voltage of M2 (0.25 to 0.32 V). Built that way, I5 was 0.6 to 1.1 mA
       short, M2C went into triode and the gain at 2 GHz was 10.2 dB at ss,
       85 C, 1.08 V.
     - high
     - A slow servo sets the gate of M5 to hold the DC level of ``out``, and
       M5 has resistor degeneration.
     - The ``op`` bench at all 45 points (``signoff run signoff/lna.toml`` in ``make test`` at e17785f): the
       servo holds ``out`` within -7.8 to +12.2 mV of ``vref`` (row
       ``out_dc``) with M5 in saturation. In ``signoff run -j 3
       signoff/lna.toml`` at adf7b33 the ``loop`` bench leaves at least 65.31 degrees of phase margin and
       misses settling at all 45 points (6.79 us at worst), pending as
       ``lna:spec:settle_us/schematic``. Over the 40 Monte Carlo samples the least
       headroom with its device is printed (``signoff run -j 3 signoff/lna.toml`` at adf7b33), and one sample misses
       (see 13).
   * - 13
     - The DC error at ``out`` had one sign only (-0.05 to -0.42 mA through
       RL) with a mismatch sigma of 0.2 mA, and the ``vcm`` diode could only
       sink current. In 40 seeds one sample turned MR off, ``out`` fell to
       0.13 V and NF reached 3.40 to 3.71 dB.
     - high
     - The servo removes the DC error. ``vcm`` is a decoupled node without a
       DC feed, and ``vref`` (a diode replica of M1) only gives the servo its
       target.
     - The ``op`` bench's ``out_dc`` row at all 45 points (``signoff run signoff/lna.toml`` in ``make test`` at e17785f,
       -7.8 to +12.2 mV, both signs). The Monte Carlo run: the
       ``nf_mismatch`` row runs the ``noise`` bench on 40 fixed-seed samples
       at tt, and each run also prints ``out`` against ``vref``, the supply
       current, the least headroom with its device and the cancellation
       gain (``signoff run signoff/lna.toml`` in ``make test`` at 1555fcb). Over the samples ``out`` stays within -2.80 to
       +10.52 mV of ``vref`` (mean 3.21 mV, sigma 3.33 mV). The least
       headroom is 36.52 mV on MSB at sample 23, the only sample under
       50 mV (mean 82.12 mV, sigma 13.8 mV), pending as
       ``wellmatch:mismatch-headroom``. NF is met at every sample (3.484 dB at worst, sample 14), after attempt 2 of the sizing.
       The spread of each figure is in the LNA datasheet (Mismatch samples).
       Only NF is judged by signoff over the samples, and the headroom of
       each device is not printed on its own. Pending as
       ``wellmatch:monte-carlo``.
   * - 14
     - With the ``vcm`` capacitor returned to ``vdd``, ``out`` follows the
       supply above the pole of the reference, and PSRR at 500 MHz was 16.3
       to 18.8 dB. Returned to ``vss`` it gave 28.7 to 36.4 dB.
     - medium
     - Each decoupling capacitor returns to the rail of the node it holds.
       The pmos gate lines go to ``vdd``, while ``vcm``, ``vref`` and the
       cascode bias go to ``vss``.
     - The ``psrr`` bench at all 45 points, with the ``vdd`` return kept as
       a case of the decoupling sweep (``doc/lna_cases.md``). On the sized
       schematic that return costs about 5 dB at 500 MHz but still meets
       20 dB at the two points run. The rows are pending as
       ``lna:spec:psrr_10m`` and ``lna:spec:psrr_500m``.
   * - 15
     - The gain model had no impedance at ``vcm``. At 0.1 GHz a 20 pF
       capacitor is still about 80 ohm. That accounts for 2.5 to 4 dB of the
       gain droop and would fail the 1 dB prediction check at the low band
       edge.
     - medium
     - Z_vcm is carried in the equations and in the lcapy circuit.
     - ``tests/test_derivation.py`` carries RL with CL at ``vcm`` in its
       circuit, and its ``low_edge`` point has 20 pF at 0.1 GHz. The
       prediction check (``wellmatch predict`` in ``make test`` at 1555fcb)
       compares the least gain over the band, which lies at 2 GHz; at
       0.1 GHz its detail shows the gain still 2.3 dB high.
   * - 16
     - From the second reading of the plan. The NF bench would take the 50 ohm
       source resistor at the circuit temperature. At 85 C (358 K) the source
       share is then larger than at the 290 K that defines noise figure, and
       the printed NF is too low. At ss, 1.08 V, 85 C a printed 3.50 dB
       (F = 2.239) carries added noise of 1.239 times a 358 K source, which
       is 1.530 times a 290 K source, and the true NF is 4.03 dB. The row
       would pass while the true NF misses 3.5 dB, and the 3.1 dB schematic
       budget is really 3.59 dB at 85 C.
     - high
     - The noise bench and the predictions refer the source share to 290 K,
       with NF = 10 log10(1 + (total/share - 1) T/290) and T the simulation
       temperature in kelvin. The NF budget is redone before sizing.
     - The NF of ``wellmatch tables`` and the noise factor of
       ``wellmatch equations`` already refer the source share to 290 K. The
       test ``the_source_share_is_referred_to_290_kelvin`` in
       ``tests/tables.rs`` turns the 3.50 dB at 358 K into 4.03 dB, and the
       lcapy test compares the noise factor at 233 to 358 K. The ``noise``
       bench refers the share to 290 K at all 45 points (``signoff run
       signoff/lna.toml`` in ``make test`` at 1555fcb), with T recovered
       from the source resistor's own share, and ``tests/benches.rs`` holds
       it to F = 2 at -40, 27 and 85 C (2.56, 3.09 and 3.49 dB). The sized
       schematic misses the row (4.31 dB at ss_fast_passives, 85 C,
       1.08 V). Pending as ``lna:spec:nf/schematic`` and ``lna:spec:nf``.
   * - 17
     - M1C could not keep its headroom at ff, 85 C. Y sits at 0.525 V, and
       M1 and M1C each need Vds - Vdsat of 50 mV under that one Vgs, so D1
       would have to sit between 0.261 and 0.253 V at every supply. M1C ran
       30 to 35 mV inside triode, and the search that chose it had not
       checked M1 or M1C.
     - high
     - The cascoded M1 is dropped. The plain M1 reached 3.02 dB against
       3.00 dB on the same search.
     - The ``op`` bench's ``headroom`` row at all 45 points, which names the
       device that sets it (``signoff run signoff/lna.toml`` in ``make test`` at e17785f, 50.97 mV at worst on
       MC), and the headroom table of ``wellmatch size``.
   * - 18
     - ``vref`` from MR (a replica of M1) moved ``out`` the wrong way. X
       spans 0.525 to 0.702 V over the corners, high at ss and low at ff,
       while M5 needs ``out`` at or below 0.531 V at ss, 85 C and M2C needs
       it near 0.61 V or above at ff, 85 C. Held at X's level, M5 was 74 mV
       in triode at ss, -40 C and at ss, 85 C, 1.08 V, and M2C 36 mV at ff,
       85 C.
     - high
     - ``vref`` is a level from ``ibias`` that does not follow Vgs, chosen
       with the cascode bias so that every device keeps its headroom. The
       sizing prints the window of ``out`` at all 45 points.
     - The ``op`` bench's headroom figures at all 45 points (``signoff run signoff/lna.toml`` in ``make test`` at e17785f,
       with ``vref`` from ``ibias`` through an rppd). The margins are
       thin: MC keeps 50.97 mV at ss, 85 C, 1.08 V and M2 52.3 mV at
       ss_fast_passives, 85 C, 1.08 V, because ``vref`` and the cascode
       level move with rppd. Over the 40 Monte Carlo samples
       (``signoff run -j 3 signoff/lna.toml`` at adf7b33) the least headroom is 36.52 mV on MSB at sample 23 (see 13).
   * - 19
     - M5's gate could not be lifted to 0.3 V. With the searched M5 it sat
       at 0.11 to 0.22 V at 1.08 V. Without degeneration it reached 0.38 V
       but NF was 3.69 dB. Three times the width gave 0.23 V and 12.0 dB of
       gain, and five times the width with 15 ohm gave 0.40 V but 9.7 dB of
       gain.
     - high
     - M5 mirrors a pmos diode at ``vdd`` whose current the servo sets
       through an nmos sink. The loop's dominant pole moves to the servo's
       output.
     - The ``op`` bench at all 45 points (``signoff run signoff/lna.toml`` in ``make test`` at e17785f):
       M5 mirrors the diode M5D at 1:50, its gate tapped below the drain by
       an nmos diode so that the sink keeps its headroom, and every device
       keeps 50 mV. The ``loop`` bench (``wellmatch loop-bench``, in the same
       run at e17785f) gives at least 65.3 degrees of phase margin at all
       45 points, but ``out`` settles in 2.45 to 6.79 us against 2 us, because
       the servo's output slews at about 0.17 V/us from 0.3 V and no start-up
       aid is built. Pending as ``lna:spec:settle_us/schematic`` and
       ``wellmatch:servo-loop``.
   * - 20
     - The search ran with ideal resistors at the 27 transistor points. With
       rppd at its corners, NF was 3.23 dB at ss_fast_passives, 85 C,
       1.08 V, and M5 was 19 mV in triode at ff_slow_passives, 85 C, 1.08 V.
     - high
     - Both passive corners are in the search and the headroom table, and
       the schematic NF budget is 3.2 dB at all 45 points.
     - The ``op`` bench at all 45 points, passive corners included, with
       rppd in the schematic (``signoff run signoff/lna.toml`` in ``make test`` at e17785f). ``wellmatch size``
       searches at both passive corners and predicts NF 3.61 dB at
       ss_fast_passives, 85 C, 1.08 V (at 84db9bd, where ``vref`` and the
       cascode bias follow RR, MCR and RC), over the 3.5 dB limit. The
       ``noise`` bench gave 4.42 dB there (at e17785f). After attempt 2 the
       sizing predicts 4.42 dB and the bench gives 4.31 dB (``make test`` at
       1555fcb). The first two of three recorded attempts are in ``doc/sizing_attempts.md``. Pending as
       ``lna:spec:nf/schematic`` and ``wellmatch:sizing``.
   * - 21
     - The supply current was over-allocated. The searched signal path drew
       13.49 mA at ff, 85 C, 1.32 V, which left 0.51 mA for the ``ibias``
       diode, the references, the servo and M5's diode. That diode alone, at
       a ratio below 1:36, takes the total past 14 mA.
     - medium
     - Everything outside the signal path stays under 0.4 mA at that point,
       or current comes out of M1 and M2.
     - The ``op`` bench's ``idd_ma`` at all 45 points (``signoff run signoff/lna.toml`` in ``make test`` at e17785f):
       13.20 mA at worst (ff_slow_passives, 85 C, 1.32 V). Pending as
       ``lna:spec:supply_current`` until the layout is extracted.
   * - 22
     - The benches table still defined NF as 10 log10(total/share), which
       prints 2.77 dB where the 290 K figure is 3.23 dB, and the two
       documents gave different schematic targets.
     - low
     - One formula and one target (3.2 dB) in both documents.
     - The test ``the_source_share_is_referred_to_290_kelvin`` in
       ``tests/tables.rs`` turns 3.50 dB at 358 K into 4.03 dB. The
       ``noise`` bench uses the same formula and the README gives it once.
       Its run at e17785f is named under finding 16.

Findings of the review of lna_mirror at 8fbe53e
-----------------------------------------------

The mirror array built from main at 8fbe53e was rendered, extracted with
``signoff run --only drc,lvs,pex`` and run through the kit's KLayout LVS, and
its currents and resistances were worked by hand from the kit's documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - A1
     - The kit's KLayout LVS reported "Netlists don't match" on
       ``lna_mirror`` with an empty cross-reference. It read our X lines of
       kit transistors as calls of undefined subcircuits, and it purges every
       layout device with all terminals on one net, so the dummies never
       appear on the layout side.
     - medium
     - ``make klvs`` gives the deck a copy of the schematic with the kit's
       MOS devices as M lines and without the dummies. The schematic itself
       keeps the X form that ngspice and netgen read.
     - ``make klvs`` in ``make test`` (2026-12-23: lna_mirror matches with 3
       devices, 1 dropped as dummies), and the kit-deck tests in
       ``tests/netlist.rs`` (the mirror as built, a device removed, M3 one
       finger narrower, a truncated GDS, a missing schematic or kit).
   * - A2
     - The array could not carry its drain currents (M1 3.0 mA, M2 8.0 mA,
       M3 0.9 mA). Each ``c`` track reached its strap through one Via2 at
       2.0 mA, the ``c`` Metal3 strap carried 8 mA in 0.4 um, each row's
       source current returned through a 0.3 um Metal1 tie strip, and the
       only ``vss`` pin was the 0.4 um Metal1 ring. Limits of SG13G2 Process
       Specification, section 2.15.
     - high
     - The array file gives each device's drain current. The tiler sizes
       every track, strap and via array from those currents with 5% to
       spare, with a Metal2 ``vss`` bus in every row and a ``vss`` strap
       on Metal3 as its pin. ``wellmatch check-layout`` charges every
       piece of a net with the current of the fingers beyond it and reports
       any wire, contact array or via array over its limit.
     - ``make check`` (2026-12-23: the largest load is the ``y`` strap at
       0.952 of its limit, 3.0 mA in 1.575 um), the current-density tests
       of ``tests/check.rs`` (each limit just passed, one via short, unequal
       currents in both orders, the mirror's ``c`` strap by hand), and
       ``the_mirror_straps_carry_their_currents_with_the_margin`` in
       ``tests/layout.rs``.
   * - A3
     - Each gate had one contact at the top, about 94 ohm per finger, and
       the feed of ``in`` added 3 to 4.6 ohm in series with the gates. A
       3 um single-sided finger spent 0.021 of the gate-resistance budget
       against 0.01. Via1 was missing from the per-finger formula.
     - high
     - Gates contacted at both ends at the width the equations choose
       (3.46 um), Via1 (9 ohm) in the per-finger formula, and an ``in``
       strap of Metal3 fed into each row through 63 Via2s, the narrowest
       whose feed stays under the per-finger share.
     - ``doc/mirror_array.md`` works the feed by hand from the drawing at
       0a48c67: 0.254 ohm against a share of 0.270 ohm. The tests
       ``the_in_feed_matches_a_hand_calculation_and_stays_under_the_finger_share``
       and
       ``the_mirror_finger_width_is_the_equations_choice_with_gates_contacted_at_both_ends``
       in ``tests/layout.rs``.
   * - A4
     - Extraction gave 18.4 fF from ``in`` to ``y``, about 15 fF of it from
       M3's gate track beside ``in`` in every row. With vY/vX of -4 to -7
       it counts 5 to 8 times at X and moves S11 at 2 GHz by about 1 dB on
       the probe point.
     - high
     - One gate net per row, M3 alone in the centre row, ``vss`` shields
       between the ``y`` and ``c`` drain tracks and between gate tracks of
       different nets, and the dummy gates tied locally in Metal1.
     - ``signoff run signoff/lna.toml`` extraction at 0a48c67, summed in
       ``doc/mirror_array.md``: ``in`` to ``y`` 18.37 to 2.92 fF, ``in``
       to ``vss`` 38.68 to 78.30 fF, ``y`` to ``vss`` 22.78 to 65.45 fF.
       The added capacitance to ``vss`` at X and Y is not yet weighed in
       the loaded equations. It will be when the sizing reads the
       extracted array.
   * - A5
     - The point reflection zeroed first moments, but M3's second moments
       differed from M1's and M2's, the xy terms had opposite signs, runs
       of up to 18 M2 fingers made the interdigitation coarse, and each
       row end had a single dummy.
     - low
     - Two dummy fingers at each row end, runs of at most 4 M2 pairs and
       2 M1 pairs, and check-layout prints each device's second moments as
       information. Still open: M3 alone in the centre row has no spread
       in y (dy2 0 against 114 and 109 um2 for M2 and M1), so a quadratic
       gradient in y moves M3 against M2 and the cancellation gain with
       it. That is the price of keeping ``y`` away from ``in`` (A4). The xy
       terms of M2 and M1 still differ in sign (-0.46 and 1.22 um2, small
       beside their dx2 of 10.5 and 6.7 um2).
     - ``make check`` (2026-12-23) prints the moments. The tests
       ``runs_of_one_device_stay_short`` and
       ``the_dummy_fingers_are_two_at_each_row_end_and_two_per_spare_slot``
       in ``tests/tiler.rs``.
