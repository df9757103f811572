Design review
=============

The plan was reviewed three times before design work, and once more as a list of
cases, by reviewers who had no part in it. Nothing was simulated in those reviews. The
table keeps each finding with its failing case, its severity, the fix that was made or
the reason for none, and the test or run that covers it. Findings 20 to 26 came from a
fourth review of the landed amplifier, and findings 33 to 38 from a sixth review of the
amplifier with its three drawn blocks and of the power stage's plan, finding 33 from
runs outside CI. The power stage's figures are from the whole ``signoff run
signoff/ps.toml`` of 2026-12-24 on commit 81f6a92, with the stage as its schematic and the
drawn blocks of ``bazra`` extracted. Findings 12 to 15 were raised
again as a separate list of cases after the plan was fixed. Results are from the
schematic. Unless a row names another run, they come from the whole sign-off run of
2026-12-22 on the circuits of commit 54db324.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At 2.2 V and 125 C avalanche reverses the CB pair's base current, 1 to 2 mA out
       of the bases. A source-only line driver lets the line rise and the bias runs away.
     - likely miss
     - The CB line driver is push-pull and sinks at least 3 mA. Slice base resistors
       are 50 ohm.
     - ``loop`` and ``tran_hi`` at every corner at 2.2 V (``bias_pm``, ``vcb_cb``).
       At ss_hot and 2.2 V the lowest loop margin is 64.2 degrees (``loop``, whole run of commit 61469c3). A private operating-point deck, not kept, forced 3 mA out of the CB base line at ss_hot and 2.2 V: the line driver sank 3.2 mA and the loop held, with the pair 6.5% high.
   * - 2
     - A replica at a lower VCE runs cooler than the pair, so the pair idles 22 to 34%
       high.
     - likely miss
     - Each replica has its devices' current density and collector potential, and
       copies their DC emitter drop (secondary half and emitter ballast). The CB
       replica's collector is on ``vdd``.
     - ``match`` prints ``cb_replica_err_pct``, the pair current against 32 times the
       one-stripe replica. ``match`` at tt: 2.4%, and ff_cold 3.0%, ss_cold 3.3%, ss_hot 2.0% and tt at 125 C 1.2%, all within 5% (``replica_track`` at every corner).
   * - 3
     - Both stages rectify under -2 dBm, so driven DC power exceeds the idle budget.
     - likely miss
     - Gain cut toward 16 dB and idle toward 84 mW, with Q1's base feed and emitter
       degeneration limiting its rectification.
     - ``tran_hi`` prints ``pdc_idle_mw`` and ``pdc_drive_mw``, and ``pdc_hi`` takes
       the larger. 30 ns ``tran_hi`` at tt: 86.3 mW idle and 99.8 mW driven, against 120 mW.
   * - 4
     - The saturated-power sum was wrong, leaving ``pout_hi`` at ss_cold with 0.1 to
       0.6 dB of margin.
     - risk
     - About 100 ohm differential at the collectors and at most 1.2 dB of output balun
       loss.
     - ``balun`` (``obal_loss``) and ``tran_hi`` at ss_cold (``pout_hi``). ``obal_loss`` at most 1.11 dB at every corner. ``pout_hi`` at ss_cold: 9.37 dBm.
   * - 5
     - Deep in compression at 2.2 V the CB collector-base peak reaches 3.0 to 3.25 V.
     - risk
     - The output stage is current-limited at 2.2 V into about 100 ohm.
     - ``tran_hi`` at 2.2 V at every corner (``vcb_cb``), and ``overdrive`` at +4 dBm
       and 2.2 V at every corner (``od_vcb_cas``, ``od_vcb_pair``, ``od_vce_ce``, stretch).
       Highest ``vcb_cb_max`` 2.97 V, at ff_cold and 2.2 V, on the cascode (the pair
       2.38 V). At +4 dBm the cascode peaks at 2.43 V and the pair at 2.61 V, both at
       ff_cold (single-bench runs of 2026-12-22, commit a4f4946).
   * - 6
     - The thermal time constant is about 5 ns, so a 3 ns transient reads the junctions
       25 to 32% settled.
     - risk
     - ``tran_hi`` runs until the last two windows agree within 0.1 dB and prints
       ``pout_drift_db``. A 30 ns run sets the length.
     - A 30 ns ``tran_hi`` at tt held the output power within 0.1 dB of its 30 ns value (11.85 dBm) from 4 ns on, with the largest excursion 0.08 dB at 8 ns, and the supply power within 1.5 mW. The bench now runs 10 ns, and the whole sign-off run takes about 11 minutes on 8 cores.
   * - 7
     - A centre-tapped winding with the half resistance and k = 1 has a differential Q
       of 20, flattering gain by about 0.6 dB.
     - risk
     - Q is set on the whole winding, and the halves are coupled at k = 0.5.
     - ``balun`` prints the Q of each winding and each balun's loss. Q of 9.89 to 9.95 for the four windings at tt (read at 1 GHz and scaled). Loss 1.21 to 1.23 dB (interstage) and 1.10 to 1.11 dB (output) at the four corners.
   * - 8
     - A planted fault of a doubled CB replica area moves ``pout_hi`` by 0.5 dB at most
       and would not be caught.
     - blocks
     - The fault becomes an extra CB mirror leg, caught by ``pdc_hi``.
     - Lands with the model. Not built yet, and on the pending list.
   * - 9
     - PTAT bias holds gm, not gain at 24 GHz, so a gm-set driver spreads 2.6 to 3.5 dB.
     - likely miss
     - The driver's gain is set by its passives and a small emitter degeneration.
     - ``spread`` at every corner (``s21_spread``). 0.49 to 0.90 dB at the four corners, against 3 dB.
   * - 10
     - An ``iptat`` fixed at the corner's temperature gives about 5 dB of false spread.
     - risk
     - ``iptat`` is a behavioural source on ``temper`` in every bench.
     - ``spread`` prints 38.8, 50.0, 59.7 and 66.3 uA at -40, 27, 85 and 125 C.
   * - 11
     - About 80 pH on the cascode base makes its emitter impedance negative near 60 GHz.
     - risk
     - Every decoupling return carries its estimated inductance, at least 20 pH.
     - ``review/base_return.sp`` at ff_cold. At ff_cold, 0, 50 and 100 pH on the cascode base return (and a quarter of that on ``rfgnd``) give ``k_min`` of 872, 455 and 157, with B1 at 0.194, so the amplifier stays stable with five times the estimated return inductance.
   * - 12
     - With an ideal supply the on-chip decoupling sat across zero impedance, so
       deleting it changed no figure.
     - likely miss
     - Every bench feeds the supply through 1 nH and 0.1 ohm in each lead. The large
       pad bank carries 5 ohm of damping and the small one 1.3 ohm.
     - ``supply`` (``supply_q`` at most 2, every corner) and ``review/decoupling.sp``
       at ff_cold. ``supply_q`` from 1.16 to 1.73 over the four corners. At ff_cold, removing the pad decoupling moved ``k_min`` from 1397 to 1476 and S21 by less than 0.01 dB, because the balun cold-end capacitors still hold ``vdd`` at 24 GHz.
   * - 13
     - At 125 C and 2.2 V one CB device can take most of its side's current through
       electrothermal feedback.
     - risk
     - An rsil emitter ballast on every CB device, 3.2 ohm with its heads at first
       and 5.4 ohm from commit 0cce76d on.
     - ``hog``: 20 mismatch samples driven at 125 C and 2.2 V (``hog_tj``, and
       ``hog_share`` printed). First missed: 30.9 to 62.3 K over the samples, three above 60 K, with 49.4 K in the nominal run. ``hog_share`` is at most 1.15. One attempt, four replica stripes, did not move it; finding 25 follows the row to the whole run on commit 184f85b, where the largest share is 1.13 (design notes).
   * - 14
     - A common-mode oscillation of the CB pair passes every stability row, and the
       halves at k = 1 removed that mode's inductance.
     - likely miss
     - Centre-tapped halves at k = 0.5.
     - ``cmkick`` in both ranges at every corner (``cm_q_hi``, ``cm_q_lo``). ``cm_q_hi`` and ``cm_q_lo`` from 3.2 to 6.7 over the four corners, against 20.
   * - 15
     - The CB base capacitors' return inductance vanished on extraction.
     - risk
     - The base capacitors return on the port ``rfgnd``, and the top level puts 5 pH
       (20 pH a slice) from ``rfgnd`` to ``gnd``.
     - ``sp_hi`` and ``cmkick`` at every corner on the extracted core, with ``lrf``
       at 12 pH from ``rfgnd`` to ``gnd`` (whole run on the circuits of commit 0e12f98):
       ``k_min`` at least 120 and ``cm_q`` at most 8.3.
   * - 16
     - The output halves' common-mode inductance resonates with the collector
       capacitance near 2f, which deepens the collector troughs.
     - likely miss
     - The output balun's centre tap is fed through 50 pH with its own 0.3 pF trap
       capacitor, series-resonant near 48 GHz, and a 20 ohm rsil damps its 30 GHz
       resonance.
     - ``balun`` (``obal_zcm48``) and ``tran_hi`` (``v2f_cm_mv``). ``obal_zcm48`` 7.1 to 11.1 ohm at the four corners, against 20 ohm. ``v2f_cm_mv`` is 22.8 (11.7 to 38.0 over the corners) mV at tt.
   * - 17
     - The CB bias loop lay inside the drawn core with no port, so the loop bench could
       not reach it after extraction.
     - blocks
     - ``bazra_open`` opens the loop between ``line_out`` and ``line_in``, and ``loop``
       injects there by voltage and current.
     - ``loop`` at every corner at 1.8 and 2.2 V (``bias_pm``). Lowest ``bias_pm`` 60.1 degrees, at ff_cold and 1.8 V, in the CE loop. The CB loop has at least 79 degrees.
   * - 18
     - A late-over-early decay ratio fails a sound design and, widened, passes a high-Q
       mode.
     - risk
     - The common-mode voltages are high-passed above 5 GHz and the slowest ring's Q
       is printed.
     - ``cmkick``. The first runs found a 19.8 GHz ring with a Q of 32, set by the supply bank and the balun decoupling (see the design notes). It was damped. Now the slowest ring is the passives' own, with a Q of 3.2 to 6.7.
   * - 19
     - ``hog`` probed junctions by instance name, which extraction renumbers.
     - risk
     - ``hog`` saves every vector over its window and its post script picks the
       thermal nodes of the CB devices by pattern, failing unless it finds eight. The
       device currents come from the labelled ballast nets.
     - ``hog`` at tt, 125 C and 2.2 V on the extracted core (``signoff sim
       signoff/bazra.toml hog --corner tt --samples 0 --at temp=125 --at vdd=2.2``):
       eight junctions found, 63.3 K.
   * - 20
     - The cascode base capacitor written 100 times too small leaves ``k_min`` at 22 to
       33, so no row catches it.
     - risk
     - Planted all the same, with the supply damping fault as the circuit fault that
       must be caught.
     - ``[[fault]]`` entries of ``signoff/bazra.toml``. ``supply_damping`` is caught by
       ``supply_q`` (3.19 at ff_cold). ``cascode_cap`` leaves ``k_min`` at 7.9 to 9.4
       (whole run of commit 58b4965, 22.2 to 32.6 before the cascode's damping resistor)
       and stands on the pending list as a listed miss. The fault is aimed at ``k_hi``
       alone, because a fault on every row would rerun the whole specification.
   * - 21
     - An extra CB mirror leg raises the driven supply power only to 116 to 126 mW.
     - risk
     - The mirror fault becomes the ``i_cb`` diode at half width
       (``tests/faults/mirror_half_diode.patch``), aimed at ``pdc_hi``.
     - ``model`` and ``tran_hi`` at tt on a copy of commit 2e3206e with the patch
       applied, extracted core (``signoff sim signoff/bazra.toml model tran_hi --corner
       tt --samples 0``): ``pdc_mw`` 179.1 mW driven and 129.4 mW idle, against 120 mW.
       The model's ``iq_ma`` moves from 43.8 to 72.3 mA and its peak PAE from 22.3% to
       18.3% (nominal figures from the model run of the same commit).
   * - 22
     - Capacitance-only extraction hides the bus inductance of a long core.
     - likely miss
     - Bus lengths read from the drawn core, their inductance in the top level, then the
       balun tuning re-centred.
     - The first drawn row was 132 um long, with ``lw_sp``, ``lw_sn``, ``lw_cp``,
       ``lw_cn`` and ``lrfgnd`` at 37, 50, 59, 69 and 12 pH (design notes). The redrawn
       row is 119 um long with mirrored buses, 40, 40, 61, 61 and 12 pH, and its whole
       run on commit 4000f84 read ``pout_hi`` at least 10.7 dBm (ss_cold); the review
       run below was not repeated on it. ``review/base_return.sp``
       at ff_cold with the new returns: ``k_min`` 379 and S21 19.5 dB, and 213, 144 and
       54 with 0, 50 and 100 pH on each return. Whole run on the extracted core:
       ``pout_hi`` at least 10.8 dBm (ss_cold).
   * - 23
     - An envelope-formula fit of the instantaneous limiter reads 2.1 dB high.
     - risk
     - The fit takes the fundamental of the limiter on a sampled sine, and the command
       writes its decks from ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and the top
       level's subcircuits without their ``.include`` lines.
     - ``model`` at the four corners on the extracted core (commit 4954b11,
       ``signoff sim signoff/bazra.toml model --corner C --samples 0``): ``err_db`` 0.35
       (tt), 0.17 (ss_cold), 0.06 (ss_hot) and 0.54 dB (ff_cold), with each fit residual
       in the run's log (at most 0.05 dB). The fit takes the four driven points alone,
       because at ff_cold a fit through the ``.sp`` gain read 1.20 dB (design notes). A
       pytest case holds the fit's fundamental to 4/pi of the limit.
   * - 24
     - Six fit transients a corner take 9 to 18 minutes.
     - risk
     - One stepped transient a corner (-10, -6, +2 and +4 dBm, each ramped over 0.2 ns
       and held 4 ns), run beside the 10 ns ``tran_hi`` deck at -2 dBm and the
       ``sp_hi`` deck inside the command.
     - The model runs above took 2.6 minutes a corner at tt and ss_cold and 5.1 minutes
       at ff_cold, two corners at a time, on the extracted core with its MOS fingers
       combined (design notes). The whole run of both configurations on commit af70f5e
       (``make signoff``) took 18.5 minutes of wall time and 109 CPU-minutes. On the
       machine of 2026-12-23 the same runs are slower (``tran_hi`` at tt on commit
       af70f5e took 2 min 6 s against 1 min 16 s), and ``make signoff`` on commit d95f823,
       with the virtual environment built first, took 28.3 minutes of wall time and 199
       CPU-minutes, above the 25 minutes planned. ``make signoff`` on commit 184f85b,
       with the hog deck run to 22.1 ns, took 19.9 minutes of wall time and 128
       CPU-minutes with the virtual environment already built.
   * - 25
     - ``hog_tj`` is missed because the pair's DC current under drive rises about three
       times at 125 C and 2.2 V.
     - risk
     - Attempts at the current under drive and the power density a stripe.
     - Attempt 2, six-stripe devices, met the row on the schematic (39.0 to 56.1 K) but
       is not drawn. Attempt 3, a four-stripe line shunt on 51 ohm with a 38-unit pull-up,
       is drawn, and the whole run on commit d95f823 read 38.1 to 59.6 K over the 20
       samples on the extracted core. That bench read the junctions from 10 ns to 12 ns,
       before their first peak near 21 ns, and a 35 ns copy of the hottest sample
       peaked at 63.8 K. The window now lies from 20 ns to 22 ns, the emitter ballast is
       5.4 ohm, and the line shunt 40 ohm with a 49.5-unit pull-up; the whole run on
       commit 184f85b reads 32.5 to 53.8 K (design notes).
   * - 26
     - The README's CB peak VCB was the cascode device's, and the +4 dBm run was not
       built.
     - risk
     - ``tran_hi`` prints the cascode's and the pair's peaks apart, and ``overdrive``
       runs +4 dBm at 2.2 V.
     - ``overdrive`` at every corner on the extracted core: cascode 2.69 V, pair 3.05 V,
       Q1 1.02 V at worst, against 3.5 V and 1.5 V (stretch rows, met).
   * - 27
     - Into 2:1 at ff, -40 C and 2.2 V the pair's peak VCB reaches 3.71 V near 60 degrees,
       which four phases never visit, and sampled peaks read up to 26 mV low.
     - likely miss
     - A twelve-phase sweep, then three-phase rows with peaks read between samples, and a
       fix at the collectors' load line.
     - ``make vswr`` on the extracted core of commit 58b4965 finds the worst phase at
       60 degrees at both temperatures. The rows ``mismatch_vcb_cas``,
       ``mismatch_vcb_pair``, ``mismatch_vce_ce``, ``mismatch_pload`` and ``mismatch_tj``
       run at 30, 60 and 90 degrees with peaks read between samples. The output balun's
       primary halves, coupled at 0.8, and its retuned centre-tap trap bring the pair's
       peak to 3.362 V at -40 C from 3.668 V (design notes, CB pair under load mismatch).
   * - 28
     - The mismatch rows left out ff at 125 C and 2.2 V, where avalanche is strongest.
     - likely miss
     - The rows run at ff, 125 C and 2.2 V as well, printing the pair's current, the line
       and the junction rise.
     - The same rows and record run at ff_cold moved to 125 C. In the whole run of
       commit 58b4965 the pair peaks at 3.424 V, its current stays at 46 to 53 mA and the
       junction rise at most 28.2 K, where the first record read 129.8 mA and 71.5 K.
   * - 29
     - A burst row on output power passes while the pair's current doubles for about
       15 ns at the start of every burst.
     - risk
     - The ``line_hold`` row, and a recorded burst run.
     - ``line_hold`` reads 1.360 in the whole run of commit 58b4965 (2.035 before), with
       the fast line regulator of attempt 4 drawn (design notes, CB base line under
       drive). ``make burst`` on the same commit meets the 0.5 dB target in both bursts
       (at most 0.111 dB), with the pair's current at most 52.2 mA and a junction rise of
       at most 32.2 K.
   * - 30
     - A model row on small-signal gain trades against ``model_agree`` at ff_cold.
     - risk
     - Trace the early gain drop, print the small-signal agreement as a stretch row, and
       keep the free fit.
     - The early gain drop was the driver's cascode oscillating near 160 GHz through its
       20 pH base return, which the 2 ps step damped at small amplitude. A 20 ohm resistor
       in series with the base capacitor stops it, and the ``hf_ring`` row with the
       ``cascode_damping`` fault holds it (design notes, Cascode oscillation near
       160 GHz). The stretch row ``model_small`` read -0.13, -0.31, -1.01 and +0.03 dB
       at tt, ss_cold, ss_hot and ff_cold in the whole run of commit 58b4965, missed at
       ss_hot, and -0.26, -0.60, -0.58 and -0.07 dB, met at every corner, in the whole
       run of commit 10b7d6c with the three drawn blocks extracted and Q1 at 80 times
       ``i_ce``. The model bench prints the held-gain fit beside the free fit (0.19 to
       0.46 dB at -2 dBm against 0.05 to 0.23 dB in the later run). ``model_agree``
       keeps the free fit.
   * - 31
     - The new rows and two more drawn blocks would take the whole run past its CPU time.
     - likely miss
     - Every new bench is costed, long records are make targets, and ``.ci/run`` stays
       under 180 CPU-minutes.
     - ``linehold`` costs 6.3 to 6.6 CPU-minutes a run, ``standby`` and ``hfring`` about
       8 CPU-seconds a corner, and ``vswr`` 160 to 190 CPU-seconds a run (six in CI). The
       twelve-phase sweep and the bursts are the make targets ``vswr`` and ``burst``.
       ``make signoff`` on commit 58b4965 took 145.7 CPU-minutes and 30.2 minutes of wall
       time, beside ``make vswr`` and ``make burst`` on the same eight cores. With the
       driver and the bias block drawn and extracted, ``make signoff`` on commit 10b7d6c
       took 137.6 CPU-minutes and 19.8 minutes of wall time. ``signoff/bias.toml`` and
       ``signoff/drv.toml`` take about half a CPU-minute each. The README gives the
       clean-clone ``.ci/run``.
   * - 32
     - The supply-damping patch left the comment "8 ohm" on the line that it writes a
       tenth as long.
     - risk
     - The comment says what the faulted line is.
     - ``tests/faults/supply_damping.patch`` now says about 0.8 ohm on that line. Its
       ``[[fault]]`` entry on ``spec:supply_q`` runs in every whole run.
   * - 33
     - The 2:1 rows held only with the output balun's primary halves coupled at 0.8. At
       60 degrees, -2 dBm in and 2.2 V the pair's peak VCB read 3.43 and 3.58 V at ff,
       -40 C and 125 C with the halves at 0.7, and 3.52 and 3.69 V at 0.6.
     - risk
     - The halves are at 0.7 (88.24 pH each). The centre-tap trap is retuned (13.5 um)
       and each collector has a damped trap near 71 GHz (rsil, 224 pH, 20 fF). Two
       attempts before it are recorded (design notes, Output balun halves at 0.7).
     - Twelve-phase load-mismatch records at 0.7 and at 0.6, both temperatures, as
       single ``vswr`` runs in a scratch copy (design notes): pair VCB 3.371 and 3.394 V
       at worst, every 2:1 row met. The 2:1 rows run in CI at 0.7 (``mismatch_*``).
   * - 34
     - A 25 ohm load line with 0.95 V a side at ss_cold would leave the chain at or under
       16 dBm there.
     - likely miss
     - The load line was first 20 ohm and is now 37 ohm, because the driven emitters
       read about 2.1 ohm a side where the plan summed 1 ohm. No load line meets both
       16 dBm at ss_cold and the stage's 3.5 V collector-base peak at ff, 125 C, 2.2 V
       (design notes, Stage load line).
     - ``chain_tran`` at ss_cold (``chain_pout``): 15.59 dBm in the whole ps run of commit 81f6a92 (15.83 dBm at ss_hot, 20.18 dBm at tt). The row stands on the
       pending list.
   * - 35
     - The pair passes the driver's current. With 80 stripes a side it would run past
       ``ikf`` at ff and 2.2 V, and the stage's DC power and the chain's PAE would miss.
     - likely miss
     - 120 stripes a side (twelve Nx = 10 devices), a 350 mW bound on the stage's DC
       power at tt and a 20% PAE row at tt.
     - ``chain_tran``: 314.2 mW at tt (``ps_pdc``), 24.4% (``chain_pae``), and
       1.98 and 2.04 mA peak a stripe at ff_cold and 125 C, 2.2 V (``ps_istripe``, printed).
   * - 36
     - Inside the chain the driver sees the stage's drive-dependent input, while its own
       stress rows run into 50 ohm.
     - likely miss
     - The chain's two 2.2 V runs hold the driver's Q1 VCE and CB VCB at the
       specification's limits beside the stage's own peaks.
     - ``chain_tran`` at ff_cold and at ff_cold moved to 125 C (``chain_vce_ce``,
       ``chain_vcb_cas``, ``chain_vcb_pair``, their ``_hot`` rows, ``ps_vcb``):
       Q1 VCE 0.643 and 0.751 V, cascode VCB 2.011 and 2.115 V, pair VCB 2.919 and 3.033 V, the stage's VCB 3.276 and 3.427 V at -40 and 125 C in the whole ps run of commit 81f6a92. The stage's large-signal input return loss is 15.76 dB at worst
       (``ps_rl_in``).
   * - 37
     - The first plan for the drawn stage came to about 219 CPU-minutes.
     - blocks
     - ``make ps_hog`` and the chain's load-mismatch sweep stay make targets. The stage's
       2.2 V rows at -40 C read the nominal ff_cold run, so ``chain_tran`` runs six times,
       not seven.
     - The whole ps run of commit 81f6a92 took 34.2 CPU-minutes and 7.4 minutes of wall time. Single runs while designing cost (``chain_tran`` 184 to 270 CPU-s a run, ``ps_hold`` 253 to 283, ``ps_cmkick`` 11 to 17 a corner, ``ps_loop`` 6 to 11, ``ps_sp`` 4 to 7, ``chain_sp`` about 8, ``ps_balun`` and ``ps_supply`` under 2, ``ps_powerup`` 6 to 8, ``ps_standby`` 7 to 9, ``ps_match`` about 3 a run, in CPU-s). The README gives the clean-clone ``.ci/run`` under ``/usr/bin/time``.
   * - 38
     - The stage drives about 40 mA a side of 48 GHz in phase, which K and B1 do not see,
       nor the supply leads' resonance.
     - risk
     - The stage has its own common-mode ring and supply-lead rows.
     - ``ps_cmkick`` (``ps_cm_q_hi``, ``ps_cm_q_lo``): 1.48 to 2.06 in the high range and 1.48 to 2.07 in the low range. ``ps_supply``
       (``ps_supply_q``): 0.79 to 1.06.
   * - 39
     - The power-up rows named no supply ramp or reference state.
     - risk
     - The datasheet and README name the 100 ns ramp with the reference present, and say
       that a faster ramp gives longer times.
     - None, documents only.
   * - 40
     - The loop bench left the driver loops' sense-resistor pole outside T, reading
       about 10 degrees high.
     - risk
     - Tian's method across the sense resistor, tested on a known loop.
     - ``loop`` (``bias_pm``): 49.7 degrees at worst, whole run of commit 61469c3.
