Design notes
============

Sizing Q1 by its noise parameters
---------------------------------

Q1 is built from k instances of npn13G2 with Nx=10 each, wired in parallel on
one collector, base and emitter with the substrate grounded. Its emitter count
is chosen so that the optimum source impedance at 5.25 GHz lies near 50 Ω with a
low NFmin and Rn. The table below was made on 2026-12-23 by this command, in
0.7 s of run time::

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

========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
Corner    Emitters  IC (mA)  Ropt (ohm)  Xopt (ohm)  Gamma_opt mag  Gamma_opt angle (deg)  NFmin (dB)  Rn (ohm)  NF at 50 ohm (dB)
========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================
tt        10        2.4998   426.7       233.9       0.835          5.7                    0.363       23.24     1.682
tt        20        2.4997   231.1       203.1       0.785          12.4                   0.307       14.53     1.141
tt        30        2.4996   145.3       167.7       0.749          19.7                   0.295       11.54     0.951
tt        40        2.4997   100.2       139.6       0.724          27.3                   0.294       10.04     0.863
tt        50        2.4999   73.7        118.4       0.705          34.9                   0.298       9.13      0.821
tt        60        2.5000   56.8        102.3       0.693          42.4                   0.305       8.52      0.804
slow_hot  10        2.5000   353.9       166.0       0.793          6.3                    0.570       28.47     2.006
slow_hot  20        2.4998   203.2       156.5       0.736          13.9                   0.475       17.76     1.382
slow_hot  30        2.4998   131.7       135.5       0.698          22.2                   0.450       14.10     1.163
slow_hot  40        2.4998   92.2        116.0       0.673          30.8                   0.445       12.26     1.065
slow_hot  50        2.4998   68.4        100.0       0.656          39.4                   0.448       11.15     1.023
slow_hot  60        2.4998   52.9        87.4        0.647          47.8                   0.454       10.40     1.013
========  ========  =======  ==========  ==========  =============  =====================  ==========  ========  =================

Ropt falls steadily with the emitter count at both corners and comes nearest
50 Ω at 60 emitters, the largest count swept (56.8 Ω at tt and 52.9 Ω at
slow_hot). NFmin is lowest at 40 emitters at both corners (0.294 dB at tt and
0.445 dB at slow_hot), but it stays within 0.011 dB of that from 30 to 60
emitters while Rn keeps falling, so 60 emitters gives the Ropt nearest 50 Ω at
almost no cost in NFmin. Xopt stays inductive at every point, from 87 to 234 Ω,
and must be supplied by the input network.
