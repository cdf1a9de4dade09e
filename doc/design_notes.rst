Design notes
============

Sizing Q1 by its noise parameters
---------------------------------

Q1 is built from k instances of npn13G2 with Nx=10 each, wired in parallel on
one collector, base and emitter with the substrate grounded. Its emitter count
was first chosen so that the optimum source impedance at 5.25 GHz lies near 50 Ω
with a low NFmin and Rn. The last point of each corner is Q1 as built, 30
emitters with Cex (a 19 µm square cap_cmim) from base to emitter. The table below was made on 2026-12-23 by this command, in
0.9 s of run time::

    make gopt

The target runs ``tclsh scripts/gopt.tcl``. The script simulates
``benches/gopt.sp`` once for every point in its own folder under
``build/gopt/run`` and writes the table to ``build/gopt/gopt.rst``. If you want to
repeat one point by hand, run ``ngspice -b`` on the deck from that point's
folder, because the folder holds the generated corner include and the
``.spiceinit``.

Every point is biased at a total collector current of 2.5 mA. VCE is 1.0 V at
tt (``hbt_typ``, 27 °C) and 0.9 V at slow_hot (``hbt_wcs``, 85 °C). The base
voltage is found by a DC sweep, and the script fails if the collector current
that results is more than 0.1 % from 2.5 mA. The bench is a characterisation of
the device alone at schematic level, with ideal DC sources and ideal bias tees,
so the figures describe Q1 and not the amplifier.

NF and NFmin are the ``sp`` noise figures of ngspice 45 in dB. Note that they are
referred to a source at the simulation temperature (300.15 K at tt and
358.15 K at slow_hot) rather than 290 K, and Rn is normalised to 4kT at that
same temperature. A figure F is referred to 290 K as 1 + (F − 1)·T/290, which
raises NFmin by about 0.01 dB at tt and 0.1 dB at slow_hot. Ropt and Xopt are
taken from Zopt = 50 Ω·(1 + Γopt)/(1 − Γopt).

========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
Corner    Emitters  Cex side  IC (mA)  Ropt (ohm)  Xopt (ohm)  Gamma_opt mag  Gamma_opt angle (deg)  NFmin (dB)  Rn (ohm)  NF at 50 ohm (dB)
========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
tt        10        none      2.4998   426.7       233.9       0.835          5.7                    0.363       23.24     1.682
tt        20        none      2.4997   231.1       203.1       0.785          12.4                   0.307       14.53     1.141
tt        30        none      2.4996   145.3       167.7       0.749          19.7                   0.295       11.54     0.951
tt        40        none      2.4997   100.2       139.6       0.724          27.3                   0.294       10.04     0.863
tt        50        none      2.4999   73.7        118.4       0.705          34.9                   0.298       9.13      0.821
tt        60        none      2.5000   56.8        102.3       0.693          42.4                   0.305       8.52      0.804
tt        30        19 um     2.4996   6.9         45.8        0.862          94.5                   0.320       11.54     1.769
slow_hot  10        none      2.5000   353.9       166.0       0.793          6.3                    0.570       28.47     2.006
slow_hot  20        none      2.4998   203.2       156.5       0.736          13.9                   0.475       17.76     1.382
slow_hot  30        none      2.4998   131.7       135.5       0.698          22.2                   0.450       14.10     1.163
slow_hot  40        none      2.4998   92.2        116.0       0.673          30.8                   0.445       12.26     1.065
slow_hot  50        none      2.4998   68.4        100.0       0.656          39.4                   0.448       11.15     1.023
slow_hot  60        none      2.4998   52.9        87.4        0.647          47.8                   0.454       10.40     1.013
slow_hot  30        19 um     2.4998   6.8         41.3        0.851          100.2                  0.475       14.10     2.278
========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================

Ropt falls steadily with the emitter count at both corners and comes nearest
50 Ω at 60 emitters, the largest count swept (56.8 Ω at tt and 52.9 Ω at
slow_hot). NFmin is lowest at 40 emitters at both corners (0.294 dB at tt and
0.445 dB at slow_hot), and stays within 0.011 dB of that from 30 to 60
emitters while Rn keeps falling. On noise alone 60 emitters is the choice.
Q1 was built with 30 emitters instead, because 40 emitters and more made the
amplifier unstable below 2.5 GHz (see the first failure below). Cex moves
Zopt to about 7+46j Ω, and Lb with Le1 bring it back towards 50 Ω at a cost of
25 mV of NFmin at tt. The amplifier's own NF (1.95 dB at tt) is well above
NFmin because the lossy coils (Q = 10) sit in front of Q1.

Budgets
-------

The budget bench (``benches/budget.sp``) measures the plan's budgets on the
whole amplifier. It drives c1 from a current source on a copy whose input
sees 50 Ω, and reads Ctot on a second copy with e1 grounded and Lb returned to
ground. ``make budget`` runs it, the sp bench and the large bench at every
corner through ``signoff sim`` (without mismatch samples) and holds each figure
to its budget with ``scripts/budget.tcl``. A budget that misses must stand in
``signoff/pending`` under ``budget:NAME``, or the target fails. The figures
below come from that run on 2026-12-23, on the schematic. The rows with one
corner are held there only.

========================================  ==========  =========  ==========  =========  =========
Budget                                    Bound       tt         slow_hot    slow_cold  fast_cold
========================================  ==========  =========  ==========  =========  =========
\|Z(c1)\| at 5.25 GHz (Ω)                  ≤ 70        66.2       63.0        62.3       67.8
Loaded Q of the c1 node                   ≤ 4         0.044      0.017       0.046      0.044
Ctot at Q1's base (pF)                    0.7–0.9     1.09       1.10        1.23       1.07
Rd drop (V)                               0.09–0.19   0.162
Q1 emitter current (mA)                   2.5–3.0     2.34
Q2 emitter current (mA)                   ≥ 3.0       2.71
S21 at 5.25 GHz (dB)                      ≥ 17, ≥ 15  19.63      17.31
μ from 0.5 to 15 GHz                      ≥ 1.1       1.015
Gain drop at -22 dBm (dB)                 ≤ 0.5       0.500
Largest \|vc - ve\| at 1.32 V (V)          ≤ 1.5                                         1.474
Lowest vc - ve at 1.08 V (V)              ≥ 0.5                              0.551
========================================  ==========  =========  ==========  =========  =========

Four budgets miss and stand in ``signoff/pending``, each with every row of the
specification that it serves met.

The currents are low because the lumped coil model keeps its 5.25 GHz loss
resistor at DC. Le1 puts 1.37 Ω under Q1's emitter and Le2 puts 1.71 Ω under
Q2's, which drop 3.2 mV and 4.6 mV. The replicas have their emitters on vss
and do not see these drops. The base currents are small (2.9 µA for Q1 and
3.4 µA for Q2 at tt) and are not the cause. An op run of the budget deck at tt
with the coils' resistors shorted gives 2.53 mA and 2.99 mA (2026-12-23, on a
copy of the schematic netlist). A matching rsil under each replica would
restore the ratio, but it must be sized to the real DC resistance of the
coils, which is not known yet and is a figure for the datasheet.

Ctot is high because Cex is 19 µm, which keeps K at 1.59 (see the first
failure below). On copies of the schematic netlist with the coils left as they
are, Cex of 17 µm gives 0.98 pF with K of 1.06 at fast_cold, 15 µm gives
0.89 pF but K of 0.58, and 13 µm gives 0.80 pF with K of 0.15 (sp and budget
benches at tt and fast_cold, 2026-12-23). Ctot under 0.9 pF therefore costs
the stability rows.

μ is low at 0.5 GHz. There S21 and S12 are small, so μ tends to 1/\|S22\|,
and the AC-coupled output is nearly lossless (\|S22\| = 0.984 at tt). A μ of
1.1 needs \|S22\| of 0.91 or less at 0.5 GHz, which only a lossy
low-frequency shunt at rfout can give. That changes the architecture and
needs its own review first.

Design failures
---------------

Unstable first stage with 60 emitters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Q1 as six Nx = 10 instances (60 emitters, Cex 9 µm) gave an NF of 1.32 dB at
tt and 1.82 dB at slow_hot. K was negative from 0.56 to 2.5 GHz at every
corner, -2.16 at 1.0 GHz at tt. The cause is Q1's Cμ with the inductive Lc1
load on c1. Below resonance the Miller term turns negative resistance into
the base, -40 Ω at 1 GHz (+48 Ω with Lc1 shorted). A larger Rload1, a larger
Cex2 or C2, and Lc1 of 2 nH did not mend it. 40 and 50 emitters were unstable
too, and 30 emitters with Cex 17 µm left K at 1.06 at fast_cold. The fix is
30 emitters with Cex 19 µm, which gives K of at least 1.59 at every corner. A
resistor in series with Lc1, through a new port of the core, would allow 60
emitters again, but it changes the architecture and needs its own review.

c1 node above its budget
~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (Cex2 12 µm, Le2 0.75 nH) gave \|Z(c1)\| of 75 Ω against the
70 Ω budget, because stage 2's degenerated input was too high an impedance.
Cex2 went to 14 µm and Le2 to 0.65 nH, which gives 66 Ω. The higher gain of
stage 2 then raised Q2's collector peak at fast_cold to 1.505 V, above the
plan's 1.5 V, so Rd went from 13 µm to 16 µm long. The peak is now 1.474 V.

Bond-wire resonance
~~~~~~~~~~~~~~~~~~~

The 1 nH bond wire of the bench resonates with Cdec near 1.9 GHz, and both
stages share the undamped supply node. Without a snubber the sp bench at tt
gives K of -0.86 at 1.69 GHz and \|Δ\| of 1.27, and at fast_cold K of -1.02
at 1.80 GHz (``signoff sim signoff/lna.toml sp --corner tt,fast_cold`` on a
copy of the schematic netlist with Rsnub and Csnub removed, 2026-12-23). The
fix is a snubber from vcc to ground (Rsnub, a 4 µm by 5 µm rsil, in series with
Csnub, a 100 µm square cap_cmim), which damps the resonance. With it, K is at
least 1.59 at every corner.

Output capacitor C3 too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Shrinking C3 to 11.5 µm to trim the output match raised Q2's collector
impedance, and its VCE peak rose to 2.17 V. C3 stays at 22 µm.

Instance temperature of the noise source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice 45, ``.noise`` puts a resistor with an instance temperature at
that temperature plus 300.15 K, so ``temp=16.85`` gives a 317 K source and
``temp=290`` reads NF about 1 dB low. The noise bench keeps the source
resistor silent (``noisy=0``) and the reduction adds the noise of a 290 K
source. The tcltest of a 3 dB pad at 290 K reads 3.0 dB, and the case with an
instance temperature stays in as a listed miss.

Gain peak below the band
~~~~~~~~~~~~~~~~~~~~~~~~

S21 peaks near 3.2 GHz at 26.7 dB at tt, above its 19.6 dB at 5.25 GHz. No
row of the specification covers gain out of band, and K stays above 1 there.
A receiver that must reject 3 GHz signals needs a filter ahead of this
amplifier. This is not yet stated in a datasheet, which is not built yet.
