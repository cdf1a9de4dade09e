Design notes
============

Every figure in these notes names the run that made it and says whether it
comes from the schematic or from the extracted core with its lumped coils.
Runs on copies of a netlist are marked as such.

Sizing Q1 by its noise parameters
---------------------------------

Q1 is built from k instances of npn13G2 with Nx=10 each, wired in parallel on
one collector, base and emitter with the substrate grounded. Its emitter count
is chosen so that the optimum source impedance at 5.25 GHz lies near 50 Ω.
The last point of each corner is Q1 as built, 60 emitters with Cex (an
8.2 µm square cap_cmim) from base to emitter. The table below was made on
2026-12-24 by ``make gopt`` in 1.2 s of run time.

The target runs ``tclsh scripts/gopt.tcl``, which simulates
``benches/gopt.sp`` once for every point in its own folder under
``build/gopt/run`` and writes the table to ``build/gopt/gopt.rst``. Every
point is biased at a total collector current of 2.5 mA. VCE is 1.0 V at tt
(``hbt_typ``, 27 °C) and 0.9 V at slow_hot (``hbt_wcs``, 85 °C). The bench is
a characterisation of the device alone with ideal bias tees, so the figures
describe Q1 and not the amplifier.

NF and NFmin are the ``sp`` noise figures of ngspice 45 in dB, referred to a
source at the simulation temperature (300.15 K at tt and 358.15 K at
slow_hot) rather than 290 K. A figure F is referred to 290 K as
1 + (F − 1)·T/290, which raises NFmin by about 0.01 dB at tt and 0.1 dB at
slow_hot. Ropt and Xopt come from Zopt = 50 Ω·(1 + Γopt)/(1 − Γopt).

========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
Corner    Emitters  Cex side  IC (mA)  Ropt (ohm)  Xopt (ohm)  Gamma_opt mag  Gamma_opt angle (deg)  NFmin (dB)  Rn (ohm)  NF at 50 ohm (dB)
========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
tt        10        none      2.4998   426.7       233.9       0.835          5.7                    0.363       23.24     1.682
tt        20        none      2.4997   231.1       203.1       0.785          12.4                   0.307       14.53     1.141
tt        30        none      2.4996   145.3       167.7       0.749          19.7                   0.295       11.54     0.951
tt        40        none      2.4997   100.2       139.6       0.724          27.3                   0.294       10.04     0.863
tt        50        none      2.4999   73.7        118.4       0.705          34.9                   0.298       9.13      0.821
tt        60        none      2.5000   56.8        102.3       0.693          42.4                   0.305       8.52      0.804
tt        60        8.2 um    2.5000   30.9        80.4        0.725          58.6                   0.305       8.52      0.898
slow_hot  10        none      2.5000   353.9       166.0       0.793          6.3                    0.570       28.47     2.006
slow_hot  20        none      2.4998   203.2       156.5       0.736          13.9                   0.475       17.76     1.382
slow_hot  30        none      2.4998   131.7       135.5       0.698          22.2                   0.450       14.10     1.163
slow_hot  40        none      2.4998   92.2        116.0       0.673          30.8                   0.445       12.26     1.065
slow_hot  50        none      2.4998   68.4        100.0       0.656          39.4                   0.448       11.15     1.023
slow_hot  60        none      2.4998   52.9        87.4        0.647          47.8                   0.454       10.40     1.013
slow_hot  60        8.2 um    2.4998   29.6        70.4        0.690          64.7                   0.455       10.40     1.146
========  ========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================

Ropt falls with the emitter count and comes nearest 50 Ω at 60 emitters
(56.8 Ω at tt and 52.9 Ω at slow_hot), where Rn is lowest too. NFmin stays
within 0.011 dB of its minimum from 30 to 60 emitters. Q1 is built with 60
emitters. Cex moves Zopt to about 31 + 80j Ω, which Lb (1.88 nH) and Le1
(0.65 nH) bring back near 50 Ω at rfin. The amplifier's own Γopt at rfin,
printed by the sp bench, is 0.17 at 17° at tt and 0.10 at −10° at slow_hot
(extracted, ``signoff run signoff/lna.toml`` of 2026-12-24), and 0.25 at 12°
and 0.16 at 0° on the schematic (``signoff sim ... --schematic`` of the same
day). On the extracted core NF with a 50 Ω source at 290 K is 0.10 dB above
the printed NFmin at tt and 0.35 dB above it at slow_hot, where NFmin is
referred to 358 K. The rest of NF above Q1's own NFmin is the loss of the coils with a Q
of 10, chiefly Lb (about 6 Ω in series with the source).

Stabilising the first stage
---------------------------

With 60 emitters and the inductive Lc1 load, Q1's Cμ turns negative
resistance into the base below the band. An sp run on a copy of the schematic
netlist with Lc1 returned straight to vcc gave K of 0.63 near 1 GHz at
fast_cold. Lc1 now returns through the core port vc1. Rc1, an rsil of about
25 Ω with its heads, feeds vc1 from vcc, and Cc1, a 45 µm square cap_cmim
(about 3 pF), bypasses vc1 to vss. Below about 2 GHz the load on c1 turns
resistive, and in band Cc1 shorts Rc1, so Lc1 keeps most of its inductance.
Q1's 2.6 mA drops 65 mV across Rc1. Rc1 and Rd carry 2.6 mA and 3.1 mA,
under the 4 mA that the kit's PCell data allow a 2 µm rsil (2 mA per µm of
width). Those data give a per-contact limit only for other rsil variants. K is at least 2.31 at every corner on the
extracted core. The lowest K now lies at 8.3 to 11 GHz, and below 2 GHz K
is at least 16 (extracted, ``signoff run signoff/lna.toml`` of 2026-12-24).

Bias currents
-------------

The lumped coil model keeps its 5.25 GHz loss resistor at DC, 1.7 Ω in Le1
and 1.65 Ω in Le2. The replicas' emitters now return through Re1 and Re2,
rsil resistors of about 22 Ω and 25 Ω with their heads, which are slightly
more than 10 and 12 times those values. Q1 runs 2.56 mA and Q2 3.05 mA at tt
(extracted, ``make budget`` of 2026-12-24). The bias holds only with the DC
resistance that the coil model assumes, so the README states it as a
requirement on the coils.

In-band response and output
---------------------------

The first circuit peaked at 26 dB near 3.2 GHz. Lc1 went from 4 nH to 1.5 nH,
Lc2 from 4 nH to 1.8 nH, C4 from 8 to 7.5 µm, Cex2 from 14 to 13.1 µm, and
the input from Lb 0.95 nH, Le1 0.52 nH and C1 40 µm to 1.88 nH, 0.65 nH and
46 µm. The values came from a coordinate search over the four corners of the
specification on copies of the schematic netlist, with S11, S21, the peak,
the 2.45 GHz rejection, K and μ as bounds and the worst NF as the figure to
lower. The gain now peaks at 4.91 to 5.26 GHz, and S21 at 2.45 GHz is at
least 17.1 dB under the in-band minimum at every corner (extracted, ``make
budget``).

Rout, an rppd of 1 by 2.5 µm (about 0.72 kΩ), loads rfout below the band.
μ at 0.5 GHz is 1.16 on the extracted core, where the first circuit without
Rout gave 1.015. Going from 0.98 kΩ (1 by 3.5 µm) to 0.72 kΩ cost 0.06 dB of
S21 at tt (extracted sp runs, 2026-12-24).

Schematic and extracted core
----------------------------

Extraction adds 655 fF of wiring capacitance. It lowers S21 by about 0.5 dB,
raises NF by 0.09 to 0.15 dB, moves the gain peak down by about 0.1 GHz
and raises \|Δ\| from 0.83 to 0.92. The table in the README gives every row on
both views.

Budgets
-------

``make budget`` runs the budget bench, the sp bench and the large bench at
every corner through ``signoff sim`` on the extracted core (without mismatch
samples) and holds each figure with ``scripts/budget.tcl``. A budget that
misses must stand in ``signoff/pending`` under ``budget:NAME``, or the target
fails. The figures below come from that run on 2026-12-24. Rows with one
corner are held there only.

========================================  ==========  =========  ==========  =========  =========
Budget                                    Bound       tt         slow_hot    slow_cold  fast_cold
========================================  ==========  =========  ==========  =========  =========
\|Z(c1)\| at 5.25 GHz (Ω)                  ≤ 70        44.3       43.3        40.7       44.9
Loaded Q of the c1 node                   ≤ 4         1.87       2.03        1.79       1.70
Ctot at Q1's base (pF)                    0.7–0.9     1.21       1.18        1.44       1.25
Rd drop (V)                               0.09–0.19   0.183
Q1 emitter current (mA)                   2.5–3.0     2.56
Q2 emitter current (mA)                   ≥ 3.0       3.05
S21 at 5.25 GHz (dB)                      ≥ 17, ≥ 15  17.14      15.84
Gain peak (GHz)                           4.8–5.8     5.09       4.93        4.91       5.26
Rejection at 2.45 GHz (dB)                ≥ 10        19.4       20.7        17.1       17.8
μ from 0.5 to 15 GHz                      ≥ 1.1       1.074
Gain drop at -22 dBm (dB)                 ≤ 0.5       0.114
Largest \|vc - ve\| at 1.32 V (V)          ≤ 1.5                                         1.480
Lowest vc - ve at 1.08 V (V)              ≥ 0.5                              0.567
========================================  ==========  =========  ==========  =========  =========

The loaded Q of c1 is read from the -3 dB width of \|Z(c1)\| around its peak
nearest 5.25 GHz. Lc1's own self-resonance lifts \|Z(c1)\| again above
10 GHz, so the upper skirt turns up before it falls 3 dB, and the upper edge
is taken as the mirror of the lower one. That reads high, never low.

Two budgets stand open in ``signoff/pending``, each with three recorded
attempts and every row it serves met.

Ctot is high because 60 emitters bring about 0.29 pF of Cπ and Cμ and a
Miller term of about 0.6 pF before Cex. On copies of the schematic netlist
(2026-12-24, four corners), Cex at 4 µm gives 0.94 to 1.19 pF with S11 of
−10.9 dB at fast_cold, Cex at 4 µm with 40 emitters gives 0.61 to 0.76 pF but
S11 of −5.5 dB and Ropt far from 50 Ω, and Lc1 at 1.0 nH gives 0.71 to
0.87 pF but S21 of 13.1 dB and NF of 2.45 dB at slow_hot. The budget's reason
is Q1's junction swing at −22 dBm, and the gain drop is 0.18 dB at worst.

μ tends to 1/\|S22\| where S12·S21 is small. Rout fixes 0.5 GHz, but at
15 GHz the 100 fF pad of the load makes the output nearly lossless
(\|S22\| = 0.93), so μ is 1.066 to 1.084 there over the corners. Rout of
0.98 kΩ gave 1.059 at 15 GHz and Rout of 0.72 kΩ gives 1.074 (extracted sp
runs at tt). A series 1 by 3 µm rppd with a 6 or 10 µm MIM from rfout to vss,
on copies of the schematic netlist, costs 0.10 to 0.17 dB of S21 at tt. The
extracted S21 at tt stands only 0.14 dB over its 17 dB budget, so it was not
drawn. K is at least 2.31 and \|Δ\| at most 0.92.

Crossing corners
----------------

``make crossings`` runs the sp, noise, large, supply and power benches once
on the extracted core at the corners that CI leaves out. The configuration
``crossings/lna.toml`` includes the locked limits and adds the four corners.
The run of 2026-12-24 gave the figures below, and every row of the
specification is met at each of them.

=======================  =======  ========  ========  =========  ====  ====  ==========  ======================  ========================  ================
Corner                   NF (dB)  S21 (dB)  S11 (dB)  Drop (dB)  K     Δ     Power (mW)  vce peak at 1.32 V (V)  vce trough at 1.08 V (V)  Supply drop (dB)
=======================  =======  ========  ========  =========  ====  ====  ==========  ======================  ========================  ================
ff, bcs, 85 °C, 1.08 V   1.84     17.00     −14.4     0.040      2.70  0.90  6.64        1.387                   0.497                     0.150
ff, bcs, −20 °C, 1.08 V  1.26     17.77     −16.4     0.105      2.39  0.90  6.48        1.480                   0.532                     0.120
ss, bcs, 27 °C, 1.2 V    1.78     15.97     −14.7     0.100      2.61  0.90  7.13        1.401                   0.711                     0.145
ff, wcs, 27 °C, 1.2 V    1.42     17.98     −15.8     0.118      2.39  0.92  7.53        1.359                   0.576                     0.138
=======================  =======  ========  ========  =========  ====  ====  ==========  ======================  ========================  ================

The lowest VCE at ff, bcs, 85 °C and 1.08 V is 0.497 V, 3 mV under the
plan's 0.5 V headroom target, which the plan sets at −20 °C. The knee is
near 0.3 V and the gain drop at that corner is only 0.04 dB, so no change
was made. The cold fast crossing at 1.08 V, the one the plan names, gives
0.532 V.

With lna_mode attached in high gain, the sp, large and bypass benches were
run again at the same four crossings (``signoff sim crossings/lna.toml sp
large bypass``, extracted core and lna_mode's schematic, 2026-12-24). Every
row holds there. In high gain S21 is at least 16.24 dB, S11 at most
−11.95 dB, K at least 2.33, the gain drop at most 0.209 dB and the largest
VCE at 1.32 V 1.498 V. In bypass S21 is at least −6.39 dB, S11 at most
−18.21 dB, the step at least 21.88 dB and S21 in off at most −43.75 dB. The
modes bench was not run at the crossings.

Mismatch
--------

The mismatch rows run 10 samples at tt with fixed seeds. On the extracted
core the lowest in-band S21 is 16.85 dB and the highest power 7.71 mW
(``signoff run signoff/lna.toml`` of 2026-12-24).

Behavioural model
-----------------

``model/lna_model.sv`` applies y = G·x·(1 − k3·\|x\|²) + n to the peak
incident envelope x, once per clock at the sample rate FS. The model bench
(``benches/model.tcl``, a command bench in ``signoff/lna.toml``) fits it on
the extracted core at each corner. G is S21 at 5.25 GHz from the sp bench
deck. The output density S comes from the noise bench deck, whose source is
silent, so S holds the amplifier's own noise only. k3 is fitted from
transients at −40 and −28 dBm with one step (1.9 ps) and one window (60 to
80 ns), and a third transient at −22 dBm is the reference for the row. The
window was 80 to 100 ns until the extracted lna_mode made every transient
slower. At tt the move changed the transistors' gain at −22 dBm by 0.0003 dB
and k3 by 0.01 %.

The datasheet gives the fitted parameters and the model's errors at every
corner, on the extracted blocks (``signoff run signoff/lna.toml``). The NF
draws are seeded and the same at each corner, so each corner sees the same
sampling error of the 65,536-sample NF run. Three other pairs of seeds for
the model and the source, run at tt outside CI with the G and S of an earlier
``signoff sim signoff/lna.toml model`` on lna_mode's schematic, gave 1.556,
1.586 and 1.589 dB against that run's 1.578 dB for the transistors.

Planted faults
--------------

bias2_ratio draws the stage 2 replica with 8 emitters in place of 2, in the
schematic and in the layout script, so the mirror ratio falls from 1:12 to
1:3. Q2 does not fall to a quarter of its current, because Re2 and the base
feed give back part of the ratio. The budget bench puts it at 1.30 mA at tt,
1.68 mA at slow_hot, 1.48 mA at slow_cold and 1.05 mA at fast_cold, and the
large bench gives a gain drop of 0.043, 0.322, 0.206 and 0.448 dB at those
corners (extracted, ``signoff sim signoff/lna.toml budget`` and ``large`` on
a patched copy, 2026-12-24). The compression row, on which the fault was first
declared, holds it under 1 dB, and the faults check reported that no item of
spec:compression went from pass to fail. The fault is declared on the budget
check, which misses Q2's current at tt along with S21 at tt and slow_hot and
the drop across Rd.

The model bench follows the fault. On the patched copy
(``signoff sim signoff/lna.toml model``, extracted, 2026-12-24) it gives the
figures below, where the clean core gives those of the table above.

==========  ======  ================  ==============  =========  =========  ==========  =========
Corner      S21     k3 (1/V²)         Gain at −22     Model at   Gain       NF,         NF,
                                      dBm, HBTs       −22 dBm    error      HBTs        model
==========  ======  ================  ==============  =========  =========  ==========  =========
tt          15.210  7.77 − 50.20j     15.253          15.171     0.081      1.655       1.666
slow_hot    14.472  29.36 − 27.67j    14.149          14.311     0.162      2.153       2.167
slow_cold   15.567  66.41 − 65.92j    15.361          15.203     0.158      1.448       1.461
fast_cold   15.644  −64.23 − 51.92j   16.092          15.993     0.099      1.332       1.339
==========  ======  ================  ==============  =========  =========  ==========  =========

With Q2 starved the gain at fast_cold expands at −22 dBm, so k3 turns
negative there.

Gain step
---------

The gain step adds lna_mode, a leaf of switches that attaches only to the
core's ports, and lna_ctrl, the sequencer that drives it from the baseband's
80 MHz clock. The drawn core is unchanged. In bypass both stages are off, b1
is grounded through Sb1, c2 is pulled towards vss through the 0.5 pF Cdt and
Sc2, and the input is carried to the output through Cin, Sa, Sb and Cout. In
off the path is open and its middle is grounded by Siso. In high gain every
switch is open and lna_mode only loads the core.

Bypass path sizing
~~~~~~~~~~~~~~~~~~

The off amplifier sits near series resonance at both ports, so the bypass
match comes from the path's own DC blocks and from the two detuning switches.
``make bypass-sweep`` (``scripts/bypass_sweep.tcl``) writes a copy of the
lna_mode netlist for every point of a grid of series switch width W, Cin,
Cout and Cdt (side lengths of square cap_cmim), and runs the bypass bench on
each at slow_hot with the extracted core. The table gives the points at
W = 100 µm and Cdt = 18 µm, then the chosen Cin and Cout at every W and Cdt
(``make bypass-sweep``, extracted core and lna_mode's schematic, 2026-12-24).

=====  =======  ========  =======  ===========  ===========  ========
W      Cin      Cout      Cdt      S21 min      S11 max      Step
(µm)   (µm)     (µm)      (µm)     (dB)         (dB)         (dB)
=====  =======  ========  =======  ===========  ===========  ========
100    30       30        18       −7.401       −16.25       23.33   
100    30       40        18       −7.020       −17.48       22.96   
100    30       55        18       −6.830       −17.24       22.79   
100    30       70        18       −6.761       −16.88       22.72   
100    40       30        18       −7.002       −19.02       22.95   
100    40       40        18       −6.722       −17.55       22.68   
100    40       55        18       −6.601       −15.88       22.57   
100    40       70        18       −6.562       −15.14       22.53   
100    55       30        18       −6.812       −19.05       22.77   
100    55       40        18       −6.601       −16.05       22.57   
100    55       55        18       −6.525       −14.26       22.49   
100    55       70        18       −6.505       −13.55       22.48   
80     40       40        14       −6.823       −14.12       22.68   
80     40       40        18       −7.349       −15.57       23.24   
80     40       40        22       −7.813       −16.64       23.73   
100    40       40        14       −6.210       −15.48       22.13   
100    40       40        22       −7.171       −19.17       23.15   
120    40       40        14       −5.786       −16.51       21.78   
120    40       40        18       −6.287       −19.24       22.32   
120    40       40        22       −6.725       −21.46       22.77   
=====  =======  ========  =======  ===========  ===========  ========


The point chosen is W = 100 µm with Cin and Cout of 40 µm and Cdt of 18 µm.
A Cdt of 11 µm gives about 0.5 dB more bypass S21, but then Q2's collector
swings to 1.64 V at 0 dBm and 1.32 V at fast_cold (bypass_large bench), over
the 1.6 V limit, because c2 follows rfout through C3. At 18 µm the peak is
1.505 to 1.523 V (``signoff run signoff/lna.toml``, 2026-12-24). A width of 120 µm gains 0.43 dB in bypass, and it adds about
20 fF to rfin and rfout in high gain, where the NF cost is already
0.074 dB of its 0.1 dB budget at tt.

Thin-oxide limit
~~~~~~~~~~~~~~~~

At 1.32 V and 0 dBm in bypass the input swings by about 0.4 V. The gates of Sa
and Sb are fed from byp_on through 21 kΩ, so they follow their channel at RF.
Their bodies sit on the middle node mid, inside an isolated p-well (the kit's
isolbox, its n-well fed from vcc through 20 kΩ), so gate to body follows the
channel too. The channel is referred to vch, a divider from byp_on that puts
it at 0.077 vcc in bypass and at vss otherwise, so the gates sit 1.22 V above
their channel at 1.32 V. Siso's gate is driven through a divider to 0.95 of
its pin, and the gates of Sb1, Sc2 and the mirror stops Sr1 and Sr2 through a
divider (gd) to 0.92 of bias_off, because vcc itself
ripples up to 14 mV above its setting with 0 dBm in bypass. Each divider
returns to the other control pin (gd to byp_iso and Siso's gate to
bias_off), so it carries current only in the mode that needs it and none in
off. The largest voltage between two terminals of any MOS of lna_mode is
1.307 V, Sc2's gate to drain at slow_hot, and at most 1.252 V in high gain at
−22 dBm (bypass_large bench at 1.32 V, ``signoff run signoff/lna.toml``,
2026-12-24).

Cost in high gain
~~~~~~~~~~~~~~~~~

The mode_cost bench holds two copies of the amplifier, one with lna_mode in
high gain and one without, and reads S21 and NF of both at 5.25 GHz. The figures below come from
``signoff sim signoff/lna.toml mode_cost`` of 2026-12-24, extracted core with
lna_mode from its schematic.

==========  ==============  ===========  ===========  ===========  ===========
Corner      S21 with        S21 alone    NF with      NF alone     NF cost
            lna_mode (dB)   (dB)         lna_mode     (dB)         (dB)
==========  ==============  ===========  ===========  ===========  ===========
tt          17.410          17.140       1.652        1.578        0.074
slow_hot    16.124          15.836       2.177        2.086        0.091
slow_cold   17.236          16.927       1.460        1.399        0.061
fast_cold   18.180          17.915       1.313        1.254        0.059
==========  ==============  ===========  ===========  ===========  ===========


lna_mode raises S21 in high gain by 0.27 dB at tt. Sc2's off capacitance on
c2 is part of that, because the rise was 0.45 dB with Sc2 at 40 µm.

Mode changes
~~~~~~~~~~~~

The modes bench runs the whole amplifier with its coils and lna_ctrl on the
kit's standard-cell SPICE, from a supply ramp with rst_n low, through reset,
off, high gain, bypass, high gain cut short by code 11, high gain and off.
The collector currents are taken from the emitter coils, and they are judged
on their mean over one clock period. Every edge of the logic kicks the shared
vcc through the bond wire, and the emitter coils then carry up to 10 % of the
stage current as junction displacement current for about 1 ns. Such a spike
is not a move of the bias point, and it must not count as current in an
amplifier that is off. The settle figures also stop where the mode inputs
move for the next request, for the same reason. The off current is taken from
an operating point with rst_n held low at the end of the run, because in the
transient each clock edge moves charge through the decoupling, and the charge
of the last mode change still drains 200 ns later. The figures below come from
``signoff run signoff/lna.toml`` of 2026-12-24, extracted core with lna_mode
from its schematic and lna_ctrl on the kit's standard-cell SPICE.

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      High-gain   Bypass      Ready       Closed      Bypass      Off
            settle      settle      margin      biased      power       current
            (ns)        (ns)        (ns)        (ns)        (mW)        (µA)
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          134.1       52.3        10.4        0           0.662       0.005
slow_hot    124.7       53.8        8.9         0                       0.001
slow_cold   149.4       53.4        9.4         0                       0.001
fast_cold   130.3       51.1        11.5        0                       0.027
==========  ==========  ==========  ==========  ==========  ==========  ==========


SETTLE is 16 cycles (200 ns). The slowest high-gain settling is 149.4 ns at
slow_cold, and 1.25 times that is 186.7 ns, so 15 cycles would do. OFF_WAIT is 3
cycles (37.5 ns), where both stages fall under 1 % in 6 to 10 ns. Off waits
OFF_WAIT cycles too before ready rises. In the first cut ready rose one cycle
after an off request, before the stages had fallen under 1 %, and the modes
bench read a ready margin of -4 to -6 ns.

Simulation hazards
~~~~~~~~~~~~~~~~~~

The modes bench stalled with "timestep too small" on one of the two stage 2
replica HBTs (x63 or x64 of the extracted core) at a rising clock edge. The
log also says that the temperature limiting function of a self-heating HBT
received NaN, but runs that go through print that too. The stall needs the logic on the
amplifier's supply. On a copy with lna_ctrl fed from an ideal source of its
own, the run at tt went through 300 ns where the same deck had stalled at
293.75 ns, and turning off the self-heating of both replicas on a copy moved
the stall to x62, a third of Q2. Which edge stalls depends on the time step
and the tolerances, as the runs below show. They were made on copies of the
modes deck outside CI on 2026-12-24, at fast_cold unless a corner is named.

===================================  ============  ==============================================
Options                              Largest step  Result
===================================  ============  ==============================================
trapezoidal, reltol 1e-3             1 ns          stalled at 581 ns
gear                                 1 ns          tt and both slow corners ran, stalled at 106,
                                                   381 and 581 ns in three builds
gear with rshunt, gmin 1e-11,        1 ns          stalled at 81 to 594 ns
itl4 100, abstol 1e-10 or 1e-9
gear, abstol 1e-10, vntol 1e-5       1 ns          ran, and stalled at 0.8 and 1.2 ns
gear, reltol 1e-4                    1 and 0.5 ns  stalled at 1 ns, ran at 0.5 ns
gear, maxord 1                       1 ns          stalled at 344 ns at tt and 581 ns
trapezoidal, reltol 1e-4             1 ns          fast_cold and both slow corners ran, tt
                                                   stalled at 294 ns; with the reference feed
                                                   below every corner ran, and tt at 1.2 ns and
                                                   fast_cold at 0.8 and 1.2 ns stalled
the same with vdd_ctrl filtered      1 ns          stalled at 306 ns
the same                             0.5 ns        every corner ran (the bench as it stands)
===================================  ============  ==============================================

The bench runs the trapezoidal rule with reltol 1e-4 and a largest step of
0.5 ns, and feeds each reference through 10 MΩ and 50 fF, the output of the
chip's reference mirror. Rctrl and Cctrl stay in lna_mode to keep the
sequencer's edge currents off the bond wire, and on their own they did not
remove the stall.
The cause inside the device model was not found, so a change to the deck or
to the netlists can bring the stall back at another edge, and the bench must
then be run again at every corner before it is committed.

Coil self-resonance
-------------------

The specification allows any coil self-resonance above 10 GHz. ``make coils``
(``scripts/coils.tcl``) runs the sp bench at every corner with each coil and
each pair at 10.5 GHz and with all five at 10.5 and at 12 GHz, and prints the
lowest K and the highest S11 from 0.5 to 15 GHz. The table gives the lowest K
over the four corners of each case, for the core alone with its coils
(``tclsh scripts/coils.tcl signoff/lna_core.toml``, the sp bench of
``signoff/lna_core.toml``) and for the amplifier as used, with lna_mode held
in high gain (``make coils``). Both ran on the extracted core on 2026-12-24,
in 55 to 58 s each.

===========  ==========  ============
Coils at     K, core     K, with
10.5 GHz     alone       lna_mode
===========  ==========  ============
Lb           1.49        2.40        
Le1          2.15        2.26        
Lc1          2.45        2.33        
Le2          1.29        2.33        
Lc2          2.42        2.33        
Lb+Le1       −0.56       2.37        
Lb+Lc1       1.32        2.40        
Lb+Le2       −0.80       2.32        
Lb+Lc2       1.61        2.42        
Le1+Lc1      2.33        2.29        
Le1+Le2      2.22        2.28        
Le1+Lc2      2.22        2.29        
Lc1+Le2      2.47        2.34        
Lc1+Lc2      2.51        2.35        
Le2+Lc2      1.52        2.35        
all five     −2.61       2.40        
all at 12    2.48        2.36        
===========  ==========  ============

With the core alone, Lb with Le1 or with Le2 at 10.5 GHz, and all five at
10.5 GHz, take K under 1, with S11 up to +0.07 dB at 15 GHz. With lna_mode
attached every case keeps K of at least 2.26, so no damping network was added
and the drawn core is unchanged. lna_mode's loading of rfin, b1 and c2 in high
gain is the only difference between the two runs, so lna_mode must stay
attached. The next section traces the damping to Sa's off capacitance at rfin,
returned to vss through Siso's on-resistance, and sizes an R-C at rfin that
would hold the input without it. The datasheet states the coils' requirement
as any self-resonance above 10 GHz.

The lumped coil shrinks its loss resistor with the square of its shrink
factor, so a coil moved to a lower self-resonance also has less DC
resistance, for example Le2 at 10 GHz about 1.09 Ω in place of 1.65 Ω. The
sweep therefore moves the bias of stage 2 a little as well, and a real coil
of that self-resonance with the specified DC resistance was not run.

Coil self-resonance and input damping
-------------------------------------

Above its self-resonance a coil is a capacitor. Lb then no longer puts its
loss in series with the source, and a capacitive Le1 or Le2 gives its
transistor's base a negative resistance, so the input can turn active near
15 GHz. This section looks at where the input's damping comes from, and at a
damping network that does not depend on lna_mode. Every figure in it comes
from the sp or noise bench on the extracted core with lumped coils, with
lna_mode from its schematic and held in high gain.

``make coils`` (see `Coil self-resonance`_) was run again on the amplifier as
it stands. Its 68 runs took 72 s and gave K of at least 2.256 (Le1 alone at
slow_cold), \|Δ\| of at most 0.92, and a highest \|S11\| from 0.5 to 15 GHz
of −0.44 to −0.22 dB in every case. A failed run or a missing figure stops
the script with exit status 1. You can sweep another configuration with
``tclsh scripts/coils.tcl CONFIG FOLDER``.

Stray damping in lna_mode
~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below use copies of the configuration under
``build/coils/NAME/lna.toml``. Each holds the sp and noise benches, whose
decks include a copy of ``spice/lna.spice`` with the network under test, and
a copy of lna_mode's schematic netlist.

In high gain lna_mode holds its series switch Sa off and grounds the path's
middle through Siso. Sa's off capacitance, seen at rfin through Cin, returns
to vss through Siso's on-resistance, which makes a series R-C at rfin. That
is what now keeps the input damped. Call w1 the case with Lb, Lc1 and Le2 at
10 GHz and Le1 at 12.5 GHz. At w1 K is 2.43 at worst with lna_mode as it
stands (``build/coils/f_a0_none``). On copies of the lna_mode netlist from
before its vdd_ctrl pin (``build/coils/modeab``), w1 gives K of −3.25 at
slow_hot with Siso replaced by a short, and −1.21 with the isolation well
tied straight to vcc as it first was (see `Isolated well on vcc`_), where the
well capacitance bypasses Siso.

The grid below sets Lb and Le1 to 10, 11, 12.5, 14 and 16 GHz, Le2 to 10,
11, 12.5 and 16 GHz, Lc1 to 10, 12.5 and 16 GHz and Lc2 to 10 and 16 GHz,
which is 2400 runs over the four corners. Without a network it gives K of at
least 1.49 and \|Δ\| of at most 0.94, with the lowest K at slow_cold where
Lb and Le2 are at 10 GHz (``build/coils/f_a0_none``). Above the specified
range the input still turns active. A copy of the sp bench swept to 25 GHz
puts K below 1 from 17.89 GHz with all five coils at 10 GHz and from
18.29 GHz at w1.

Damping network
~~~~~~~~~~~~~~~

The amplifier's stability should not rest on the parasitics of a switch, so
a damping network was sized on the copy with the isolation well tied to vcc,
where the input is undamped. There the grid gives K below 1 in 188 of the
2400 runs and K of −1.24 at worst (w1 with Lc2 also at 10 GHz, slow_hot,
``build/coils/w_a0_none``). One run of that grid (tt, Le1 at 12.5 GHz, Le2 at
11 GHz) reads 7.8 dB of in-band S21. Its operating point puts vcc at
1.2023 V, above the 1.2 V supply, where Le2 at 10.9 and 11.1 GHz gives
1.1988 V, so it is taken as an operating point that went astray. It was not
traced further.

Each attempt was run at every corner in three coil cases (w1, all five at
10 GHz, and Lb with Le2 at 10 GHz) and is a kit rsil in series with a kit
cap_cmim to vss. R and C are the kit's values at tt. The cost is the change
against the same copy without a network and with 16 GHz coils, at tt and then
slow_hot. That copy gives NF of 1.6474 and 2.1684 dB, in-band S21 of at least
17.484 and 16.041 dB, and S11 of at most −13.737 and −12.964 dB.

=======  ============  =======  ======  ======================  ================  ==============  ================
Network  R, C          Worst K  \|Δ\|   Case, corner            NF (dB)           S21 min (dB)    S11 max (dB)
=======  ============  =======  ======  ======================  ================  ==============  ================
none                   −1.2102  0.9356  w1, slow_hot
b1       98 Ω, 55 fF   1.4432   0.9474  all five, slow_cold     +0.1924, +0.3158  −0.399, −0.440  −11.842, −10.956
c1       98 Ω, 183 fF  −1.102   0.9394  w1, slow_hot            +0.1655, +0.2793  −0.987, −1.233  −20.58, −16.885
rfout    50 Ω, 183 fF  −1.8989  0.8245  w1, slow_hot            +0.0046, +0.0120  −0.096, −0.403  −14.293, −13.597
rfin     74 Ω, 30 fF   2.2435   0.8856  Lb and Le2, fast_cold   +0.0290, +0.0345  +0.001, +0.020  −13.65, −13.483
=======  ============  =======  ======  ======================  ================  ==============  ================

Loss at b1 damps the base where the negative resistance arises, but every
bit of conductance there adds to NF. Loss at c1 and at rfout leaves \|S11\|
at 1.0 near 15 GHz. At rfin the input admittance at w1 and slow_hot is
−0.013 + 15.1j mS at 15 GHz without a network, almost no conductance behind a
large susceptance, so a fraction of a millisiemens is enough. With the rfin
network it is 0.88 + 18.0j mS and \|S11\| is 0.953. The R-C's conductance
rises with the square of frequency, so at 5.25 GHz it is about an eighth of
its value at 15 GHz.

The chosen network, as SPICE lines with the core's port names, is not placed
in any schematic yet::

   XRdamp rfin ndamp vss rsil w=1e-6 l=9.5e-6 m=1 b=0
   XCdamp ndamp vss cap_cmim w=4.4e-6 l=4.4e-6 m=1

Rdamp is 74 Ω at tt (65 to 83 Ω over the resistor corners) and Cdamp 29.7 fF
(26.8 to 32.7 fF), from an AC run of the two devices. The series corner lies
near 72 GHz, so below 15 GHz the branch is a capacitor with a small loss.
Cdamp sets most of the conductance at 15 GHz. With Rdamp at 9.5 µm, a side of
3.6 µm gives K of 1.505 in the Lb and Le2 case at fast_cold, 4.4 µm gives 2.24
for 0.029 dB of NF at tt, and 6 µm gives 2.56 for 0.080 dB. At a 4.4 µm side,
Rdamp of 3, 6, 9.5 and 13 µm gives K of 1.405, 1.80, 2.24 and 2.50, while NF
rises by 0.018 to 0.035 dB (``build/coils/w_size``). Cdamp's bottom plate
goes to vss, so its parasitic capacitance to the substrate is shorted.

With the network the grid gives K of at least 1.45 and \|Δ\| of at most 0.94
on the copy with the isolation well tied to vcc (``build/coils/w_a4_rfin``),
and K of at least 1.71 and \|Δ\| of at most 0.92 on the amplifier as it stands
(``build/coils/f_a4_rfin``). The lowest K is then at Le2 alone at 10 GHz, a
dip near 11.2 GHz at fast_cold that the network lifts only from 1.38 to 1.45
on the first and from 1.648 to 1.715 on the second. ``scripts/coils.tcl`` on
``build/coils/f_a4_rfin/lna.toml`` gives K of at least 2.288 in every case of
``make coils``, and the same sweep to 25 GHz keeps K above 1.80 at w1 and
with all five coils at 10 GHz.

The table gives the network's cost on the amplifier as it stands, against the
same copy without a network and with 16 GHz coils (``build/coils/f_a4_rfin``
and ``build/coils/f_a0_none``). Every row of the specification's limits holds
at every corner.

==========  ================  ================  =================  ======  ======
Corner      NF (dB)           S21 min (dB)      S11 max (dB)       K       \|Δ\|
==========  ================  ================  =================  ======  ======
tt          1.6813 (+0.0290)  17.314 (+0.005)   −13.898 (−0.003)   2.4925  0.8482
slow_hot    2.2114 (+0.0345)  15.959 (+0.023)   −13.323 (−0.618)   2.689   0.8281
slow_cold   1.485 (+0.0254)   17.076 (+0.018)   −15.079 (−0.516)   2.3329  0.8443
fast_cold   1.3361 (+0.0235)  18.087 (−0.033)   −12.752 (+0.485)   2.3952  0.8605
==========  ================  ================  =================  ======  ======

Self-resonance limits without the network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If the network is left out, the coils need the self-resonances below on the
amplifier as it stands, from sweeps of one parameter at a time at every
corner (``build/coils/f_a0_none``). With the other four coils at 16 GHz, Le1
holds K above 1 from 9.0 GHz (0.605 at 8.75 GHz) and Le2 from 9.75 GHz (0.57
at 9.5 GHz). Lb, Lc1 and Lc2 hold it down to 6 GHz, the lowest value run.
With all five equal, K stays above 1 from 9.5 GHz (0.89 at 9.25 GHz). These
limits hold only while lna_mode keeps its stray damping at rfin.

Design failures
---------------

Unstable first stage with 60 emitters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit tried Q1 as six Nx = 10 instances with Lc1 returned to
vcc, and K was negative from 0.56 to 2.5 GHz at every corner, −2.16 at
1.0 GHz at tt. The cause is Q1's Cμ with the inductive Lc1 load, which turns
negative resistance into the base below the band (−40 Ω at 1 GHz). A larger
Rload1, a larger Cex2 or C2 and Lc1 of 2 nH did not mend it, and Q1 went
back to 30 emitters with Cex of 19 µm, at the cost of the noise match. The
fix is Rc1 and Cc1 on the new port vc1 (see above), and Q1 is 60 emitters.

Gain peak below the band
~~~~~~~~~~~~~~~~~~~~~~~~

With Lc1 and Lc2 of 4 nH, the output network resonated near 3 GHz, and S21
was 26.1 dB at 3.24 GHz against 19.6 dB at 5.25 GHz. The fix is the retune
above, and two budget rows now hold the peak and the 2.45 GHz rejection at
every corner.

c1 node above its budget
~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (Cex2 12 µm, Le2 0.75 nH) gave \|Z(c1)\| of 75 Ω against the
70 Ω budget, because stage 2's degenerated input was too high an impedance.
Cex2 went to 14 µm and Le2 to 0.65 nH. The retuned core gives 41 to 45 Ω.

Bond-wire resonance
~~~~~~~~~~~~~~~~~~~

The 1 nH bond wire of the bench resonates with Cdec near 1.9 GHz, and both
stages share the supply node. Without a snubber the first circuit gave K of
−0.86 at 1.69 GHz at tt and −1.02 at 1.80 GHz at fast_cold (sp runs on a copy
of the schematic netlist with Rsnub and Csnub removed, 2026-12-23). The fix
is a snubber from vcc to ground (Rsnub, a 4 by 5 µm rsil, in series with
Csnub, four 50 µm cap_cmim plates), which damps the resonance.

Output capacitor C3 too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Shrinking C3 to 11.5 µm to trim the output match raised Q2's collector
impedance, and its VCE peak rose to 2.17 V. C3 stays at 22 µm.

Power read before the bias settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first power bench averaged 60 to 100 ns after power-up and read 6.19 mW,
7 % under the settled 6.66 mW of that circuit. The bench now runs 1 µs and
averages from 0.5 µs, and the post script refuses a window whose halves
differ by more than 0.2 %.

Instance temperature of the noise source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice 45, ``.noise`` puts a resistor with an instance temperature at
that temperature plus 300.15 K, so ``temp=16.85`` gives a 317 K source and
``temp=290`` reads NF about 1 dB low. The noise bench keeps the source
resistor silent (``noisy=0``) and the reduction adds the noise of a 290 K
source. The tcltest of a 3 dB pad at 290 K reads 3.0 dB, and the case with an
instance temperature stays in as a listed miss.

Ready before off had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sequencer raised ready one cycle after an off request. The stages
take 15 to 19 ns to fall under 1 % of their current on the clock-period mean,
so the modes bench read a ready margin of −4.2 to −6.3 ns at tt, slow_hot and
slow_cold. Off now waits OFF_WAIT cycles after the bias turns off, and the
margin is positive at every corner.

Gate dividers drawing current in off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dividers on gd and on Siso's gate first returned to vss, so with
bias_off and byp_iso both high in off they drew 7.6 to 11.5 µA from the
control pins, which the first off current probe did not count. Each divider
now returns to the other control pin, and the off current counts the pins.

Isolated well on vcc
~~~~~~~~~~~~~~~~~~~~

The isolbox's n-well first sat on vcc, so its 0.57 pF to mid made vcc the
bypass path's RF return and cost 0.6 to 0.9 dB of bypass S21. It is now fed
through 20 kΩ, and bypass S21 at slow_hot rose from −6.68 to −5.72 dB at the
same sizes (``make bypass-sweep`` before and after).

Output detune too small
~~~~~~~~~~~~~~~~~~~~~~~

A Cdt of 11 µm gave the best bypass S21, but Q2's VCE reached 1.64 V at 0 dBm
at fast_cold and 1.32 V (bypass_large bench), because c2 follows rfout
through C3 when it is not held down. Cdt is 18 µm.

Output detune loading high gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Sc2 at 40 µm, lna_mode raised S21 in high gain by 0.45 dB, and the largest
VCE peak at −22 dBm, fast_cold and 1.32 V rose from 1.480 to 1.503 V (large
bench), over the plan's 1.5 V budget. On copies of the lna_mode netlist at
that corner (``signoff sim`` of the large and bypass_large benches,
2026-12-24), Cdt at 16 µm gave 1.503 V, Sc2 at 80 µm 1.509 V, Sc2 at 28 µm
1.501 V, and Sc2 at 20 µm 1.498 V, but then Sc2's gate to drain reached
1.323 V in bypass. Sc2 is 20 µm and gd is lowered from 0.95 to 0.92 of
bias_off, which gives 1.498 V in high gain, 1.523 V in bypass at 0 dBm and
1.288 V for any MOS, at the cost of 0.9 dB of bypass S21 at slow_hot.

Floating metal in lna_mode's extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first netlist of lna_mode from ``scripts/extract_mode.tcl`` stopped the
mode_path bench at tt with a singular matrix. Magic leaves 42 small pieces of
metal in the resistor bank that only couple to other nets, and ngspice needs
a DC path from each. Tied to ground through 1e15 Ω, as signoff ties its own
extractions, they made a 10 ns transient of the model bench at tt take
19.5 s against 5.4 s with lna_mode's schematic, and Magic's 68 separate
fingers cost another 6.5 s. The script now merges the fingers of each switch
into one device with ng, as the schematic draws them, and removes each
floating piece by the star-mesh transform, which keeps the capacitance
between the other nets exact. The same transient then takes 6.9 s, and the
netlist holds 521 fF of wiring against the 731 fF that Magic extracts with
the pieces. The path's S21 is -1.92 to -2.43 dB over the corners
(``signoff run signoff/lna_mode.toml``).

lna_mode's LVS
~~~~~~~~~~~~~~

lna_mode's isolbox keeps LVS off signoff. signoff 1.6c's netlist reader
refuses the schematic's XDwell as no device of the kit, and Magic sees no
device in the isolbox, so the block is simulated from Magic's extraction with
the isolbox added between the nets labelled mid and nwell
(``build/pex/lna_mode.spice``). signoff matches that netlist to the
schematic before it simulates it. The kit's KLayout deck, run on the block
with ``run_lvs.py`` and the schematic typed by xschem in its LVS format, reads
the schematic but puts the isolbox's nBuLay terminal on a net that no other
shape joins, so it can't match the schematic's XDwell on nwell. That run
also reported differences at the segmented resistors, which were not
followed further. ``make rules`` therefore holds the isolbox that the kit's deck extracts to
the schematic's (``scripts/isolbox_check.tcl``), and the LVS item stands in
``signoff/pending`` with its reason.

Down-conversion mixer
---------------------

The mixer was sized at tt (1.2 V, 27 °C) on draft netlists of its leaves,
with plain ngspice runs of a transient deck like ``benches/mix_conv.sp`` at
5.25 GHz (-40 dBm at LO + 5 MHz, window 150 to 350 ns, fixed 2 ps step) in
``build/work/mix/d``. These runs are on the schematic. Each row below changes
one thing against the row above it unless it says otherwise.

=====================================================  ==============  ============
Draft                                                  Gain (dB)       VCE min (V)
=====================================================  ==============  ============
Switches 10 µm, Cc 100 fF (k 0.8), body on ci,          13.9            0.79
isolbox 15 µm, n-well through 20 kΩ, RL 2 kΩ, Nx 4
Same without the isolbox (a test, not a design)         16.8            0.72
Same with the n-well straight on vcc                    6.2             0.85
Isolbox 8 µm, n-well through 40 kΩ, RL 2.4 kΩ           14.9            0.78
Body through 20 kΩ to ci, well kept off ci              16.3            0.75
Switches 6 µm                                           16.8            0.73
Switches 6 µm, body on ci, Cc 2.5 µm (k about 0.4)      16.6            0.68
Cc 3.5 µm                                               15.9            0.72
Cc 5 µm                                                 15.7            0.74
Cc 2.5 µm, body through 20 kΩ, Nx 2, sense 120 kΩ        17.6            0.65
Same with RL of 2.67 kΩ                                 17.5            0.66
Same with switches 4 µm (the design)                    17.8            0.61
=====================================================  ==============  ============

The gain is lost at ci, the switches' common source. With the switches in
triode, ci follows whichever baseband pin is connected, so its capacitance
moves a charge C·(v_p − v_n) at every LO crossing, a resistor of about
1/(2·f_LO·C) across the baseband pair, 3.8 kΩ for 25 fF. With the switches in
saturation, ci no longer follows the pins, but the RF current divides between
the switch's 1/gm and ci's capacitance. ci carried 39 fF in the first draft
(isolbox 14 fF, switches 15 fF, CB about 10 fF, from an ``.ac`` of the node
with both switches off) and 14 fF in the design. The small coupling capacitor
(k about 0.4) keeps the switches in saturation, and the 20 kΩ body resistor
lets the well follow ci at DC while its capacitance stays off ci at RF. The
design stops 0.2 dB short of the specification's 18 dB at tt in these runs,
and the conversion-gain row is judged at every corner by ``mix_conv``.

Noise estimate of the mixer
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so ``mix_noise`` estimates the DSB
noise figure from ``.noise`` runs with the gates held by bench sources, and
weights them with the same corner's transient:

- With either switch held on, ``.noise`` at the RF frequency (LO + 5 MHz)
  gives the equivalent input noise at the source, referred through the
  switches' common source ci. The CB's shot noise, its base resistance, the
  source, Lm and the other path all reach ci there, and the baseband pins'
  own noise at RF does not reach the IF, so it is left out. That noise is
  converted to the baseband like the signal, through both sidebands.
- With the gates held at the crossing, ``.noise`` at 5 MHz gives the
  baseband noise while both switches conduct: the switches' channel noise
  and the gate feeds' noise, which steer the current, and the loads.
- With both gates low and mix_off high, ``.noise`` at 5 MHz gives the
  baseband pins' own noise (RL and the sense resistors).
- The transient gives the conversion gain from the source's EMF to the
  baseband, and the fraction of the LO cycle spent at the crossing, where
  the gate difference is under the width at which the minor switch carries
  10 % of the current (from a DC sweep of the held gates).

F = (2·G²·v_on² + w·S_x + (1 − w)·S_off) / (2·G²·4kT0·Rs), with T0 = 290 K
and the 50 Ω source kept silent in the deck and added back. The estimate
ignores the folding of noise at odd harmonics of the LO and treats the
crossings as a held state, so the transient noise run ``make
mix-noise-tran`` is there to check it once at tt. That target needs the
estimate of the same corner, which ``mix_noise`` does not yet give (see
``signoff/pending``), so its steps were run by hand at tt on the schematic
(``build/work/noisetran``). The estimate was reduced from a mix_noise run
whose DC sweep held both CB bases at the crossing's operating point
(0.800 V), which gave a crossing width of 0.255 V. It gives 12.03 dB, with
the gates at the crossing for 5.7 % of the cycle. The transient, with seeded
``trrandom`` generators sized from the held states (a white EMF noise in the
source, Norton currents across the I pair for the baseband noise, the
crossing one gated by the I path's own gate difference), ran 3.2 µs in
53 minutes and gives 11.93 ± 0.70 dB (1σ, 33 averages of 1 µs segments over
2 to 12 MHz). The two agree within the run's uncertainty, and both miss the
10 dB of the mixer's row. The DC sweep of the bench as committed lets the
servo act on the held gates, which makes the split fall to zero between
0.04 and 0.12 V, and holding the bases in that sweep is its fix.

Design failures of the mixer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Servo start-up slew.** The first servo (a 5-transistor amplifier with a
10 µA tail, 4 pF of base bypass) slewed the CB bases at 2.5 V/µs and took
about 230 ns after mix_off fell to reach the operating point. Every transient
pays that time before its window. The fix is a start-up booster in mix_servo
(M5, M6, Rboost and M8), which pulls the base up at about 10 V/µs until it
passes the start level from mix_bias.

**Booster overshoot.** A booster that compared the baseband common mode with
vcc released only after the loop's delay of a few nanoseconds, with the base
rising at 20 V/µs. The base overshot by about 30 mV, the CB current by three
times, and the baseband pins fell to 0.63 V. The fix compares the base itself
with ``start``, 0.9 of Q1's VBE (about 80 mV under the CB bases), so the
booster lets go before the CBs conduct.

**Servo loop gain.** The CB's base input (rπ of about 80 kΩ) loads the
amplifier's output, so the first loop had 21 dB of DC gain and left a 19 mV
offset on the baseband common mode. Twice the tail current and 4 pF of base
bypass give 29.5 dB, a 13.5 MHz unity-gain frequency and 65° of phase margin
(``mix_servo``, tt).

**Input pair starved at start-up.** With the CBs off, the baseband pins sit at
vcc, and an input pair of low VGS left M1 with 40 mV across it. The amplifier
then pulled the base down while the booster pulled it up. A 3 by 6 µm pair
keeps M1 in saturation with its gate at vcc.

**Idle current of 41 µA.** With mix_off high the base is grounded, and the
amplifier's current found a path through M2, reversed, and Rb into the
grounded base (``signoff sim signoff/mix.toml mix_off``, tt, first cut). The
fix is a header switch (Mhead) on the amplifier's mirror, off with mix_off
high. The idle current is then 0.03 µA.

**Gate-feed noise at the crossings.** The 40 kΩ gate feeds put their full
thermal noise on the gates at the IF, where nothing shunts them, and during
the crossings that noise steers the path's current. It dominated the
crossing state's baseband noise in ``mix_noise`` (tt). The feeds are now
5 kΩ, still four times the gates' reactance at 5.25 GHz.

**ci over vcc with the mixer off.** With mix_off high and the LO running, the
CBs carry no current and both switches are off, so the LO pumped ci through
the gates until the well's diode to the n-well clamped it at vcc + 0.65 V.
The CB then saw 1.97 V from collector to emitter (``mix_power``, tt at 1.32 V,
first cut). A 0.5 µm pMOS (Mci) now holds ci at vcc while ``enable`` is low.

**Solver stalls.** A tone switched off within 1 ns, or mix_off raised within
0.1 ns, left a CB near zero current, where the HBT's self-heating stalls
ngspice, and the large-signal and power benches stopped with a timestep too
small. The tones now ramp over 20 ns, mix_off rises over 2 ns, and every
mixer deck runs with Gear integration and a gmin of 0.1 nS.

**Held states biased off.** The noise bench's held states ran at the
operating point of mix_off's waveform at t = 0, which is high, so the first
estimate held an unbiased mixer. mix_off's source now has a DC value of 0 V,
and the transient still starts with mix_off high.
