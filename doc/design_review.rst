Design review
=============

The plan was reviewed before any design work by reading the requirements and
the plan alone, working concrete cases through by hand against the npn13G2
VBIC card. A second reading added case 13. The first circuit was then read
as a whole, with its netlists, waveforms, measurement package and documents,
which gave cases 14 to 23. Its changes to the core (cases 24 to 29) were read
by one more reviewer who had no part in them and was given only the plan and
the change. The drawn core, the model and the datasheet gave cases 30 and 31,
and the review of the gain-step plan gave cases 32 to 36. The elements of
lna_mode that the plan does not describe (the isolated p-well, the channel
reference, the gate dividers, the output detune and the mirror stops) were
read by one more reviewer given only the plan and the change, who worked
cases through them by hand and with small decks of their own on the
schematic leaves. That gave cases 37 to 41. The sequencer's rail filter and
the narrower output detune switch, which came after that reading, were read
the same way by one more reviewer, which gave cases 42 and 43. Every finding
below changed the design or the plan, or is carried as an open row, and no
limit was eased.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A resonant Lc1 tank makes c1 a 200 to 500 Ω node. At -22 dBm Q1 then
       swings c1 by up to 1.7 V, peaks near 2 V at 1.32 V, and the Miller
       term pulls the input match down to about 3 GHz.
     - blocks
     - c1 is held at \|Z\| of 70 Ω or less with a loaded Q of 4 or less, by
       stage 2's degenerated input and Rload1. The Miller term is part of
       the Cex tuning.
     - breakdown row (largest \|vc - ve\| of every HBT) at every corner at
       1.32 V, s11 and s21 rows
   * - 2
     - Q1 is overdriven at -22 dBm whatever its current, because its swing
       is Iin/(ωCtot·VT), 1.2 to 1.7 with Ctot = 0.43 pF.
     - blocks
     - Ctot = Cπ1 + Cex + Miller of at least 0.7 pF.
     - compression row at every corner
   * - 3
     - Q2's collector passes 1.6 V at fast_cold. 1.285 V of DC and 0.34 to
       0.38 V of swing give 1.62 to 1.66 V.
     - blocks
     - A bypassed rsil drop Rd to the port vc2 and a collector load near
       150 Ω from the output L-match.
     - breakdown row at every corner
   * - 4
     - A high-Q interstage moves the band edge out of S21. At slow_hot a
       tank of loaded Q 13 loses 6.5 dB at 5.35 GHz.
     - blocks
     - Loaded Q of the interstage at most 4.
     - s21 row at slow_hot and fast_cold
   * - 5
     - A coil whose self-resonance sits inside the stability sweep shows
       1.38 L and Q = 7.2 in band, and Le1 turns capacitive above it, which
       puts \|S11\| above 1 between 11 and 15 GHz.
     - blocks
     - The coil model shrinks its series branch so that it shows exactly
       L and Q = 10 at 5.25 GHz. Every coil's SRF is at least 16 GHz, a
       requirement on the coils.
     - tcltest of the coil model through ngspice, k_factor and delta rows
   * - 6
     - The fault bias2_ratio would not be caught by model_gain, because the
       model bench refits to the faulted copy.
     - blocks
     - The fault was planted (the stage 2 replica with 8 emitters in place
       of 2, in the schematic and the layout script) and first declared on
       spec:compression. The faults check did not catch it there. Q2 falls
       only to 1.05 to 1.68 mA, because Re2 and the base feed give back part
       of the ratio, and the worst gain drop is 0.448 dB at fast_cold
       against 1 dB. It is declared on the budget check instead, which
       misses Q2's current at tt (1.30 mA against 3.0 mA). The model bench's
       figures move with it (S21 at tt from 17.14 to 15.21 dB). See the
       design notes.
     - faults check of lna (bias2_ratio, on scripts/budget.tcl)
   * - 7
     - A layout fault that opens a replica can vanish, because signoff
       mends an unconnected npn13G2 emitter and kind models has no LVS.
     - blocks
     - The layout fault is pins_swapped (e1 and e2 labels exchanged), for
       the core's configuration. The layout comes later.
     - faults check of lna_core, once drawn
   * - 8
     - A cubic fitted at -28 dBm triples any offset between the transient
       and the .sp S21 at -22 dBm.
     - margin
     - k3 is fitted against a -40 dBm transient with the same step and
       window, and the model bench holds that offset under 0.05 dB. It is
       0.0001 to 0.0037 dB on the extracted core.
     - model_gain row, and tcltests of the fit on sampled cubics with a
       known offset
   * - 9
     - The plan's noise budget was optimistic and Γopt is not near 50 Ω at
       10 emitters.
     - margin
     - Q1's emitter count is set by a sweep of Γopt, NFmin and Rn at tt and
       slow_hot (``make gopt``). slow_hot NF is the binding row.
     - nf row at every corner, and the sweep in the design notes
   * - 10
     - \|Δ\| of at most 0.8 cannot be met at 0.5 GHz, where \|S11\| and
       \|S22\| are both near 0.98 in any AC-coupled version.
     - cosmetic
     - μ is printed as the margin figure. The rows K > 1 and \|Δ\| < 1 stand.
       μ itself reads 1.015 at 0.5 GHz against its 1.1 target, because μ
       tends to 1/\|S22\| where the gain is low. It stands open in
       signoff/pending until a lossy low-frequency shunt at rfout is reviewed.
     - sp bench prints mu_min, and ``make budget`` holds it at tt
   * - 11
     - An iref range of 0.1 to 0.25 mA promises what the design cannot run
       on. At 0.1 mA S21 falls to about 13 dB.
     - cosmetic
     - iref is 0.25 mA, the value every row is run at.
     - every bench
   * - 12
     - A noise source resistor given ``temp=290`` reads NF about 1 dB low.
       On this ngspice 45 ``temp=16.85`` is also wrong, because ``.noise``
       puts a resistor with an instance temp at temp + 300.15 K (317 K).
     - hazard
     - The noise bench keeps the source silent (``noisy=0``) and the
       reduction adds its 290 K noise, so no instance temp is used.
     - tcltest of the NF reduction on a 3 dB pad at 290 K (reads 3.0 dB);
       the instance-temp pad stays in as a listed miss
   * - 13
     - The model counts the source's noise twice. The .noise density holds
       the 290 K source, the model adds all of it to an input that already
       carries kT0, and NF = 2.3 dB ships as 4.3 dB. The envelope's scale
       and sample rate are unset, a further 3 dB, and only gain is checked.
     - blocks
     - x is the peak incident envelope and fs a parameter. The source's
       share is removed from the density, and complex noise of variance
       2·S·fs is added. The model comes later and stands in signoff/pending
       with this rule.
     - model bench, which checks NF with a noisy 290 K input, once built
   * - 14
     - The gain peaked below the band, at 26.1 dB near 3.24 GHz at tt
       against 19.6 dB at 5.25 GHz, with 21.7 dB at 2.45 GHz. Lc2 with C3
       and C4 resonated near 3 GHz.
     - major
     - Lc1 went from 4 nH to 1.5 nH (with the damping of case 15), Lc2 from
       4 nH to 1.8 nH, C4 to 7.5 µm and Cex2 to 13.1 µm. S21 now peaks at
       4.92 to 5.26 GHz and S21 at 2.45 GHz is at least 17.1 dB under the
       band minimum at every corner.
     - budget rows sp.s21_peak_ghz (4.8 to 5.8 GHz) and
       sp.s21_2g45_rejection_db (at least 10 dB) at every corner, in
       ``make budget``
   * - 15
     - Q1's noise match was not the one asked for. 30 emitters give Ropt of
       145 Ω, and 60 emitters went unstable through Cμ with the inductive
       Lc1 load (K of 0.63 near 1 GHz at fast_cold).
     - major
     - Q1 is 60 emitters (Ropt 57 Ω at tt, 53 Ω at slow_hot). Lc1 returns
       through a new port vc1, an rsil Rc1 (about 25 Ω) to vcc and a 45 µm
       cap_cmim Cc1 to vss, so its load turns resistive below the band and
       stays inductive in it. K is at least 2.3 at every corner on the
       extracted core, and NF at slow_hot is 2.09 dB. The change was read
       by one fresh reviewer (cases 24 to 29).
     - nf, nf_stretch and k_factor rows, Γopt at rfin printed by the sp
       bench, and the sweep of ``make gopt``
   * - 16
     - The power figure was taken before the bias settled. 60 to 100 ns
       read 6.19 mW at tt, and the operating point gave 6.66 mW.
     - major
     - The power-up transient runs 1 µs and is averaged from 0.5 µs. The
       post script refuses a window whose halves differ by more than 0.2 %.
     - power and power_mismatch rows, and a tcltest with an unsettled tail
   * - 17
     - The post scripts accepted short data. sp.dat cut to three rows gave
       k_min of 3.62, and power.dat cut at 61 ns still gave a figure.
     - major
     - Every post script is given its sweep or stop time in
       signoff/lna.toml and refuses a missing end or a missing row.
     - tcltests that drop a file's tail and a row in its middle, for every
       file a post script reads
   * - 18
     - The c1 loaded-Q budget could not fail. It was the phase slope at
       5.25 GHz, and a tank of Q 20 at 3.2 GHz read 0.053.
     - minor
     - The loaded Q is taken from the -3 dB width of \|Z(c1)\| around its
       peak nearest 5.25 GHz, swept from 0.5 to 12 GHz, and the peak's
       frequency is printed. Lc1's self-resonance lifts \|Z(c1)\| above
       the band, so a side that turns up before it falls 3 dB is taken as
       the mirror of the other, which can only read high.
     - tcltests of tanks with known Q, off 5.25 GHz, and with one skirt
       masked
   * - 19
     - μ of 1.1 was posed at 0.5 GHz, where it tends to 1/\|S22\| and the
       output was nearly lossless (μ of 1.015).
     - minor
     - Rout, an rppd of about 0.72 kΩ from rfout to vss, gives μ of 1.16 at
       0.5 GHz. μ then falls to 1.074 at 15 GHz, where the 100 fF pad makes
       the output nearly lossless again. Three recorded attempts leave that
       out of reach, and the budget stands open with them.
     - mu_min in the sp bench at every corner, ``make budget`` at tt,
       signoff/pending
   * - 20
     - The replicas did not see the coils' DC resistance, so Q1 ran 2.34 mA
       and Q2 2.71 mA.
     - minor
     - Re1 and Re2, rsil resistors under the replica emitters, are scaled
       10 and 12 times the DC resistance of Le1 and Le2 in the coil model.
       Q1 runs 2.56 mA and Q2 3.05 mA at tt.
     - ie_q1_ma and ie_q2_ma budgets in ``make budget``
   * - 21
     - IIP3 was read at one level, with its slopes assumed.
     - minor
     - The iip3 bench runs -30 and -36 dBm tones and the post script
       refuses a fundamental slope off 1, or an IM3 slope off 3, by more
       than 0.3 dB/dB.
     - a tcltest of a two-tone cubic with a fifth-order term, which is
       refused
   * - 22
     - The large bench typed its source EMF a second time, so a change of
       the amplitude alone shifted the gain with no error.
     - minor
     - The source drives a real 50 Ω resistor from the node vemf, which is
       written from the simulation, and the post script holds its available
       power to -22 dBm within 0.2 dB.
     - compression row, and tcltests of the EMF check
   * - 23
     - The documents carried figures that no run made, and named a test of
       the model fit that did not exist.
     - minor
     - Every figure in the README and the design notes names its run and
       says whether it comes from the schematic, the extracted core or the
       model. The model's tests are in tests/model.test.
     - reading
   * - 24
     - Rout of 1.1 kΩ (rppd 0.5 by 1.9 µm with its heads) left μ at 0.5 GHz
       on the 1.1 budget, 1.087 at wcs passives.
     - margin
     - Rout is 1 by 2.5 µm, about 0.72 kΩ. It costs 0.06 dB of S21 against
       0.98 kΩ and gives μ of 1.16 at 0.5 GHz.
     - mu_min in the sp bench
   * - 25
     - Re1 and Re2 are sized to the coil model's DC resistance, which is
       its 5.25 GHz loss. A real coil of 0.5 Ω puts Q1 at 2.64 to 2.77 mA.
     - margin
     - The bias point holds only with the DC resistance the model assumes
       (1.7 Ω in Le1, 1.65 Ω in Le2). The datasheet must state it as a
       requirement on the coils. A mirror deck with a coil of 0.01 Ω puts
       Q1 at 2.68 to 2.88 mA, inside its budget. Q2 was not run so.
     - datasheet, coil requirements
   * - 26
     - The large-signal rows were not rerun after the change, and Q1's
       junction swing at -20 °C could pass the 0.8 of the plan.
     - margin
     - The large bench was run at every corner on the schematic and on the
       extracted core. The gain drop is 0.18 dB at worst.
     - compression and breakdown rows
   * - 27
     - The comments gave resistor values without the rsil heads. Rc1 is
       about 25 Ω and drops 65 mV, not 20 Ω and 52 mV.
     - cosmetic
     - The comments beside Rc1, Re1, Re2 and Rout give the values with
       their heads.
     - reading
   * - 28
     - Re1 and Re2 raise the iref pins by 5 to 6 mV, so the compliance from
       1.08 V shrinks.
     - cosmetic
     - The budget bench prints both pin voltages, and the datasheet states
       the compliance from them.
     - budget bench, datasheet
   * - 29
     - The plan's budgets still describe Q1 of 30 emitters, Lb + Le1 of 1.0
       to 1.3 nH and an Lb share of 0.2 dB of NF.
     - cosmetic
     - The design notes give the sizes as built. Lb is 1.88 nH and costs
       about 0.5 dB of NF, which the noise match wins back.
     - design notes
   * - 30
     - The coils' self-resonance was required at 16 GHz, while the
       specification allows anything above 10 GHz, and the amplifier was not
       stable over that range. Lb with Le2 at 10.5 GHz gave K of -0.61 to
       -0.80 on the core alone.
     - major
     - With lna_mode attached in high gain, every coil and every pair at
       10.5 GHz and all five at 10.5 and 12 GHz keep K of at least 2.26 at
       every corner, so no damping was added. The damping comes from Sa's
       off capacitance at rfin returned through Siso's on-resistance. An R-C
       of 74 Ω and 30 fF from rfin to vss, which costs 0.029 dB of NF at tt,
       holds the input without it and is kept in the design notes, not
       placed. The coils' requirement is any self-resonance above 10 GHz,
       with lna_mode attached.
     - ``make coils``, recorded in the design notes
   * - 31
     - The measurement package was one file of 1,400 lines.
     - minor
     - It is split by concern into seven files of the one package lnameas
       (core, readers, two-port, transient, noise, model, decks), and the
       gain step's procedures are an eighth (modes).
     - the tcltest suites, which passed unchanged at 374 tests after the split
   * - 32
     - The first sequence closed the bypass path across the biased amplifier
       while the bias came up. With two 15 Ω switches across 17 dB of gain,
       K falls to 0.75 (0.53 at fast_cold).
     - blocks
     - bias_off low forces byp_on low and byp_iso high, on every cycle and by
       construction of each output's next value. Into high gain the path
       opens before the bias turns on, and into bypass the bias turns off
       OFF_WAIT cycles before the path closes.
     - the ctrl bench (ctrl_bench row) on the RTL and on the synthesised
       netlist, on every cycle, with the planted iso_late fault caught by
       ``signoff run signoff/lna.toml``; closed_biased_ns of the modes bench
       at every corner, at transistor level (0 ns)
   * - 33
     - Full-rail gates with bootstrapping pass the thin-oxide limit. At 1.32 V
       and 0 dBm gate to bulk reaches 1.64 to 1.74 V.
     - blocks
     - Sa and Sb have their bodies on mid in an isolated p-well, so that gate
       to body follows the channel, and the channel is lifted to 0.077 vcc in
       bypass alone. Every other gate is driven to 0.92 or 0.95 of its pin.
     - mos_limit row, bypass_large bench at 1.32 V at every corner
       (1.307 V at worst, slow_hot)
   * - 34
     - Nothing resonates the grounded input coil in bypass, and c2 cannot be
       grounded at DC.
     - blocks
     - Series switches of 100 µm, Cin and Cout of 40 µm and a 0.5 pF output
       detune from c2, chosen by one sweep at slow_hot.
     - bypass_s21, bypass_s11 and bypass_step rows at every corner; the sweep
       in the design notes
   * - 35
     - A large b1 switch spoils the high-gain match.
     - margin
     - Sb1 is 80 µm (about 10 Ω). lna_mode costs 0.074 dB of NF and gains
       0.27 dB of S21 at tt against the core alone.
     - every locked row with lna_mode attached in high gain; the two budget
       rows of ``scripts/budget.tcl`` on the mode_cost bench
   * - 36
     - The planted logic fault settle_skip could not be caught, because
       opening the path early leaves ready unchanged.
     - blocks
     - The logic's planted fault is iso_late, the bias turning on in the same
       cycle as byp_on falls.
     - the iso_late [[fault]] of ``signoff/lna.toml`` on the ctrl_bench row,
       caught by ``signoff run signoff/lna.toml``, and ``tests/ctrl.test`` on
       a copy of the RTL
   * - 37
     - The gate dividers of Siso, Sb1, Sc2 and the mirror stops drew 7.6 to
       11.5 µA from the control pins in off, where bias_off and byp_iso are
       both high, and the modes bench could not see it.
     - major
     - Each divider returns to the other control pin (gd to byp_iso, Siso's
       gate to bias_off), so neither carries current in off. The off current
       counts the pins.
     - off_current row, taken from an operating point in reset with the pin
       currents (0.027 µA at worst, fast_cold)
   * - 38
     - The isolated p-well's n-well sat straight on vcc. Its 0.57 pF to mid
       made vcc the bypass path's RF return, with vcc to rfout at -12.2 dB,
       and cost 0.6 to 0.9 dB of bypass S21.
     - margin
     - The n-well is fed from vcc through 20 kΩ of rppd, and the path was
       swept again.
     - bypass rows at every corner
   * - 39
     - With the 1 ns supply ramp of the modes bench, the same capacitance
       kicked mid to 0.76 V and forward-biased the p-well to the drains of Sa
       and Sb by 0.7 V for about 2 ns.
     - margin
     - The fix of case 38, after which the reviewer's deck shows 0.08 V.
     - the reviewer's start-up deck; no row holds the junction bias
   * - 40
     - A plain operating point at tt, with the pins driven from ideal sources
       and no bond wire, converged to a false point with na, mid and nb at
       -0.97 V.
     - margin
     - The fix of case 38 cures it in the reviewer's deck. The benches'
       operating points converge at every corner.
     - bypass and modes benches at every corner
   * - 41
     - dt rectifies to +0.06 V at -22 dBm in high gain at fast_hot, and the
       gain drop grows from 0.11 to 0.14 dB.
     - cosmetic
     - None, the gain drop stays far under 1 dB.
     - compression row of the large bench
   * - 42
     - Any divider between bias_off and byp_iso leaves gd at 0.077 of the
       rail in high gain, 0.101 V at 1.32 V, where the plan has it at zero.
       At fast_hot Sb1 then leaks 5.3 µA from b1, each mirror stop 0.67 µA,
       and Sc2 conducts 265 µA on a -0.3 V swing of dt.
     - margin
     - None yet. Every high-gain row is met at every corner with it, with a
       gain drop of 0.277 dB at worst at -22 dBm. A true zero needs a
       pull-down on gd driven by a registered output of its own, which the
       next revision of lna_mode can take.
     - compression and breakdown rows of the large bench, also at the
       crossing corners with lna_mode (0.209 dB at worst)
   * - 43
     - The sequencer's rail through Rctrl (about 50 Ω) and Cctrl (about
       2 pF) was checked for its high level, droop, timing, start-up and
       drawability.
     - none
     - It holds. With every flop and output switching at once the rail falls
       to 1.007 V on an edge at 1.08 V and recovers in about 0.1 ns.
       Clock-to-Q at the slow library rises from 391 to 445 ps, and the rsil
       and the MIM pass the kit's width and area rules.
     - the reviewer's stress deck; the modes bench at every corner

Review of the gain step on transistors and of the mixer plan
-------------------------------------------------------------

The landing of lna_mode and the first sequencer, and the plan of the
down-conversion mixer, were read by reviewers who had no part in them. Their
findings are numbered as in that review's own record, which is why the
numbers below repeat those of the table above. Cases 31 and 32 and the
overload part of case 33 belong to the receive chain, which puts the
amplifier in front of the mixer, and are not yet answered.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 30
     - The gate-level netlist of lna_ctrl was typed by a hand-written
       Verilog parser of 663 lines.
     - minor
     - Yosys types it with its own write_spice, against blackbox cells whose
       ports follow the kit's SPICE, with hierarchy -check refusing an
       unknown cell (scripts/ctrl_spice_netlist.tcl).
     - tests/ctrl.test, and the ctrl and modes benches with the same figures
       as before
   * - 33
     - A strong tone rectifies in the CB pair, the baseband collapses, and
       the gates pass 1.32 V.
     - blocks
     - A servo per path holds the average CB current from its RL drop, and
       the gate bias follows the channel down through a pMOS follower in
       mix_bias.
     - mix_power at 1.32 V at every corner, steady -10 and -5 dBm (vce_peak,
       mos_peak); the burst and the bias shift are the receive chain's
   * - 34
     - The kit's HBT mismatch (an area factor of σ 10 % on every instance)
       makes the I/Q gain row fail.
     - blocks
     - Each path's servo sets its CB current from matched rppd units (RL
       against a reference of ten RL units), with 29.5 dB of loop gain.
     - mix_iq over 10 mismatch samples at tt; mix_servo's phase margin and
       start-up at every corner
   * - 35
     - With a fixed current the gain falls 1.5 dB from 27 to 85 °C and the
       input drifts to 77 Ω.
     - blocks
     - The reference current is PTAT (a Widlar cell on iref3, Q2 of 8 units
       across four RL units), the CB is Nx 2, and the baseband pole is above
       55 MHz.
     - mix_conv's cg_min_db and mix_sp's s11_max_db at every corner; the
       crossing corners are not yet run for the mixer
   * - 36
     - Starting the LO while the mixer is biased steps a gate to vcc + 2a.
     - major
     - The LO starts and stops only while mix_off is high, and mix_off falls
       10 ns (about 20 gate-feed time constants) after the LO starts, in
       every bench. A pMOS (Mci) holds ci at vcc while the mixer is off.
     - mix_power at 1.32 V at every corner, peaks in the LO start and stop
       phases (mos_peak_start_v, mos_peak_stop_v, vce_peak_stop_v)
   * - 37
     - Two benches could not run as planned: AC-coupled gates sit at the
       crossing in .op, .sp and .noise, and a seeded transient noise run is
       long.
     - major
     - mix_path takes its gate bias as ports, which mix_sp, mix_servo and
       mix_noise hold through bench sources; the noise estimate weights the
       held states by the transient's crossing fraction; the transient noise
       run is the make target mix-noise-tran, outside CI.
     - mix_sp and mix_noise at every corner; make mix-noise-tran once at tt
