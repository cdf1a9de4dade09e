Design review
=============

The plan was reviewed before any design work by reading the requirements and
the plan alone, working concrete cases through by hand against the npn13G2
VBIC card. A second reading added case 13. Every finding below changed the
plan or is carried as an open row, and no limit was eased.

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
     - The fault is declared on spec:compression. It is not built yet and
       stands in signoff/pending.
     - faults check, once the fault is planted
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
       window, and the model bench holds that offset under 0.05 dB. The
       model comes later.
     - model_gain row, and a tcltest of the fit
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
