..
   ---------------------------------------------------------------------------
   leakage.rst : off-state leakage of the co12t devices
   ---------------------------------------------------------------------------

====================
co12t device leakage
====================

:Generated: by ``python -m cotune.devicemap``, do not edit
:Run: 2026-12-20, sources at commit f28bfb0
:Simulator: ngspice-45, kit sky130A

1. Leakage study
================

Every drawn cell, and every kit cell that a central cell is compared with, is
held in each input state in a DC operating point on the netlist that
``signoff extract`` writes, at every library corner. The inputs sit at the
rails, the outputs are left open, and each supply pin has its own source.
Leakage is VDD times the current drawn from VPWR and VPB together, because an
off hvt pfet leaks mostly by gate-induced drain leakage into its N-well, which
VPWR alone does not see. ``make leakage`` writes build/leakage/CELL.csv with
the current of each supply and input pin in each state, the leakage, and the
worst, least and mean state of each corner.

The solver settings are gmin 1e-18 S, abstol 1e-20 A and vntol 1e-15 V, with
reltol at its default, because ngspice's defaults add or hide pA at every
junction against states of a few fA. The cells of one corner share one ngspice
session, so the models are loaded once per corner. Where Newton fails from the
first guess, ngspice steps gmin down and solves once more at the set gmin. A
stepping that completes is accepted, and one that does not stops the study.

The study checks itself as given in the following table, and a miss stops
``make leakage``. The last column names the planted faults that each check was
seen to stop, either in the project's tests or in a study run of the
co12t_inv_1 test case at tt on a patched copy of the flow.

.. list-table:: Checks of the leakage study
   :header-rows: 1

   * - Check
     - Limit
     - Catches
   * - Terminal currents of every device on VPWR or VPB (channel, impact
       ionisation, GIDL, GISL, junctions and gate), summed, against the
       reported leakage, in every state
     - 1 %
     - the VPB current missing from a state's figure (test), GIDL left out
       of the terminal sum and a pfet's currents taken with the wrong sign
       (patched runs)
   * - Every state of co12t_inv_1 against the sum of its devices that are not
       quiet, each alone in a session of their own at the W, L, AD, AS, PD and
       PS of the extraction and the rail levels of that state
     - 5 % in every state at each corner
     - VPB dropped from the rails that the study sums (test on a patched
       copy), a 5.1 % difference either way in one state only (test)
   * - Every state of every cell again at gmin 1e-17 S and at abstol 1e-19 A
     - 1 % in every state
     - a 1.02 % move either way of one state in one variant only (test)

A state in which every device has drain, source and body at one level draws
no modelled current, because the kit's models leave gate tunnelling out. The
tie co12t_conb_1 with its outputs open is such a state. Its rail figure is
rounding across the models' 50 ohm body resistors, read at up to 4.2e-17 A of
either sign, so it is taken as zero within 1e-15 W and reported as read. The
terminal sum and the runs at tenfold gmin and abstol pass there when both of
their figures lie within that bound. A quiet state under -1e-15 W, and every
other state at or below zero, stops the study. Quiet devices are not simulated
alone, so such a state has no devices-alone figure.

The study prints the largest devices-alone difference of each cell and corner
with the state that sets it. For the other drawn cells it is printed but not
gated. A node that a pfet passes to 0 or an nfet passes to 1 sits between the
rails, and the devices alone at rail levels overstate its neighbours. In
co12t_xor2_1 with A = 1 and B = 1 the pull-up node p is passed to 0 through
two pfets, so the off pfets above it see more drain voltage alone than in the
cell.

Once Liberty exists, one state per cell is also held to the leakage that
sign-off simulates on its own. The comparison with sky130_fd_sc_hd is given in
the comparison document.

2. Device leakage map
=====================

Every model bin that the row can draw is simulated with its device held off at
each library corner. An nfet has its drain at VDD and its gate, source and
body at 0 V. A pfet has its drain at 0 V and its gate, source and body at VDD.
Each terminal is driven by its own source. A bin is simulated at its lower L
and at up to three finger widths, which are the narrowest that the row can
draw in the bin, the widest below the upper W of the bin and one between them.
Every device is a single finger with drain and source diffusions 0.265 um
long, which is how far the layout generator draws an end diffusion past the
gate (the contact's space to the gate, the contact and the diffusion's
enclosure of it). AD and AS are therefore 0.265 W, and PD and PS are 2 (W +
0.265). The solver settings are gmin 1e-18, abstol 1e-20, vntol 1e-15.

Every bin of one corner shares one ngspice session, so the models are loaded
once per corner. A session whose first complaint from ngspice is a Fatal
message of BSIM4's parameter check marks the bin of the device instance that
the check names as stopping at that corner, and the session runs again without
that bin. The netlister refuses every device in a stopping bin, and such a bin
shows 'stops ngspice' in place of its currents. Any other failure of a
session, whatever the exit status of ngspice, is an error that stops the map
before a file is written.

``make devicemap`` runs the map again into build/devicemap and fails when the
stop marks or the boxes of a bin differ from tech/bins.toml.

The library corners are given in the following table.

.. table:: Library corners

   ======  =======  =======  ===============
   Corner  Process  VDD (V)  Temperature (C)
   ======  =======  =======  ===============
   tt      tt       1.80     25
   ss      ss       1.60     100
   ======  =======  =======  ===============

Currents are in pA and flow into the device terminal, so a negative current
leaves the device there. The source currents of the pfets in the L 0.5-1 um
bins at tt, a few 1e-6 pA, are mostly whole multiples of 8.67e-7 pA and change
sign between widths. They show the solver's rounding rather than a device
current, and are given as read.

2.1 sky130_fd_pr__nfet_01v8
---------------------------

The off currents of sky130_fd_pr__nfet_01v8 are given in the following table.

.. table:: Off currents of sky130_fd_pr__nfet_01v8

   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========
   W bin (um)  L bin (um)  W (um)  L (um)  Corner  Drain (pA)  Gate (pA)  Source (pA)  Body (pA)
   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========
   0.42-0.55   0.15-0.18   0.42    0.15    tt      0.0307      0          -0.0302      -4.95e-4
   0.42-0.55   0.15-0.18   0.48    0.15    tt      0.0524      0          -0.0518      -5.54e-4
   0.42-0.55   0.15-0.18   0.545   0.15    tt      0.0733      0          -0.0727      -6.15e-4
   0.42-0.55   0.15-0.18   0.42    0.15    ss      1.05        0          -0.0950      -0.960
   0.42-0.55   0.15-0.18   0.48    0.15    ss      1.51        0          -0.461       -1.05
   0.42-0.55   0.15-0.18   0.545   0.15    ss      2.59        0          -1.45        -1.14
   0.42-0.55   0.18-0.25   0.42    0.18    tt      0.00329     0          -0.00281     -4.75e-4
   0.42-0.55   0.18-0.25   0.48    0.18    tt      0.0309      0          -0.0303      -5.73e-4
   0.42-0.55   0.18-0.25   0.545   0.18    tt      0.209       0          -0.208       -0.00111
   0.42-0.55   0.18-0.25   0.42    0.18    ss      1.01        0          -0.0548      -0.960
   0.42-0.55   0.18-0.25   0.48    0.18    ss      1.48        0          -0.436       -1.05
   0.42-0.55   0.18-0.25   0.545   0.18    ss      3.11        0          -1.96        -1.14
   0.42-0.55   0.25-0.5    0.42    0.25    tt      0.214       0          -0.214       -6.69e-4
   0.42-0.55   0.25-0.5    0.48    0.25    tt      0.237       0          -0.236       -9.17e-4
   0.42-0.55   0.25-0.5    0.545   0.25    tt      0.267       0          -0.266       -0.00104
   0.42-0.55   0.25-0.5    0.42    0.25    ss      5.14        0          -4.18        -0.960
   0.42-0.55   0.25-0.5    0.48    0.25    ss      5.65        0          -4.60        -1.05
   0.42-0.55   0.25-0.5    0.545   0.25    ss      6.19        0          -5.05        -1.14
   0.42-0.55   0.5-1       0.42    0.5     tt      0.0962      0          -0.0956      -5.24e-4
   0.42-0.55   0.5-1       0.48    0.5     tt      0.0720      0          -0.0714      -5.66e-4
   0.42-0.55   0.5-1       0.545   0.5     tt      0.0568      0          -0.0562      -5.95e-4
   0.42-0.55   0.5-1       0.42    0.5     ss      4.30        0          -3.34        -0.960
   0.42-0.55   0.5-1       0.48    0.5     ss      3.64        0          -2.59        -1.05
   0.42-0.55   0.5-1       0.545   0.5     ss      3.26        0          -2.12        -1.14
   0.55-1      0.15-0.18   0.55    0.15    tt      0.0747      0          -0.0741      -6.20e-4
   0.55-1      0.15-0.18   0.77    0.15    tt      0.152       0          -0.151       -8.33e-4
   0.55-1      0.15-0.18   0.995   0.15    tt      0.205       0          -0.204       -0.00103
   0.55-1      0.15-0.18   0.55    0.15    ss      4.01        0          -2.86        -1.15
   0.55-1      0.15-0.18   0.77    0.15    ss      4.11        0          -2.64        -1.47
   0.55-1      0.15-0.18   0.995   0.15    ss      4.16        0          -2.36        -1.80
   0.55-1      0.18-0.25   0.55    0.18    tt      0.240       0          -0.239       -0.00121
   0.55-1      0.18-0.25   0.77    0.18    tt      0.0342      0          -0.0334      -7.78e-4
   0.55-1      0.18-0.25   0.995   0.18    tt      0.0103      0          -0.00943     -8.90e-4
   0.55-1      0.18-0.25   0.55    0.18    ss      8.65        0          -7.49        -1.15
   0.55-1      0.18-0.25   0.77    0.18    ss      3.25        0          -1.78        -1.47
   0.55-1      0.18-0.25   0.995   0.18    ss      2.61        0          -0.812       -1.80
   0.55-1      0.25-0.5    0.55    0.25    tt      0.269       0          -0.268       -0.00105
   0.55-1      0.25-0.5    0.77    0.25    tt      0.0539      0          -0.0531      -8.07e-4
   0.55-1      0.25-0.5    0.995   0.25    tt      0.0313      0          -0.0304      -9.00e-4
   0.55-1      0.25-0.5    0.55    0.25    ss      9.22        0          -8.07        -1.15
   0.55-1      0.25-0.5    0.77    0.25    ss      3.89        0          -2.42        -1.47
   0.55-1      0.25-0.5    0.995   0.25    ss      3.48        0          -1.68        -1.80
   0.55-1      0.5-1       0.55    0.5     tt      0.0559      0          -0.0553      -5.98e-4
   0.55-1      0.5-1       0.77    0.5     tt      0.0814      0          -0.0806      -8.12e-4
   0.55-1      0.5-1       0.995   0.5     tt      0.107       0          -0.106       -9.52e-4
   0.55-1      0.5-1       0.55    0.5     ss      2.86        0          -1.71        -1.15
   0.55-1      0.5-1       0.77    0.5     ss      4.05        0          -2.58        -1.47
   0.55-1      0.5-1       0.995   0.5     ss      5.28        0          -3.48        -1.80
   1-3         0.15-0.18   1       0.15    tt      0.206       0          -0.205       -0.00104
   1-3         0.15-0.18   1.165   0.15    tt      0.304       0          -0.302       -0.00122
   1-3         0.15-0.18   1.33    0.15    tt      0.408       0          -0.407       -0.00142
   1-3         0.15-0.18   1       0.15    ss      3.77        0          -1.97        -1.80
   1-3         0.15-0.18   1.165   0.15    ss      5.42        0          -3.38        -2.04
   1-3         0.15-0.18   1.33    0.15    ss      7.34        0          -5.06        -2.28
   1-3         0.18-0.25   1       0.18    tt      0.0101      0          -0.00922     -8.94e-4
   1-3         0.18-0.25   1.165   0.18    tt      0.0196      0          -0.0185      -0.00102
   1-3         0.18-0.25   1.33    0.18    tt      0.0321      0          -0.0310      -0.00114
   1-3         0.18-0.25   1       0.18    ss      2.41        0          -0.602       -1.80
   1-3         0.18-0.25   1.165   0.18    ss      3.18        0          -1.13        -2.04
   1-3         0.18-0.25   1.33    0.18    ss      4.12        0          -1.84        -2.28
   1-3         0.25-0.5    1       0.25    tt      0.0311      0          -0.0302      -9.03e-4
   1-3         0.25-0.5    1.165   0.25    tt      0.0455      0          -0.0444      -0.00106
   1-3         0.25-0.5    1.33    0.25    tt      0.0624      0          -0.0612      -0.00120
   1-3         0.25-0.5    1       0.25    ss      3.26        0          -1.46        -1.80
   1-3         0.25-0.5    1.165   0.25    ss      4.14        0          -2.10        -2.04
   1-3         0.25-0.5    1.33    0.25    ss      5.10        0          -2.81        -2.28
   1-3         0.5-1       1       0.5     tt      0.108       0          -0.107       -9.54e-4
   1-3         0.5-1       1.165   0.5     tt      0.114       0          -0.113       -0.00111
   1-3         0.5-1       1.33    0.5     tt      0.122       0          -0.120       -0.00124
   1-3         0.5-1       1       0.5     ss      5.36        0          -3.55        -1.80
   1-3         0.5-1       1.165   0.5     ss      6.06        0          -4.02        -2.04
   1-3         0.5-1       1.33    0.5     ss      6.77        0          -4.49        -2.29
   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========

2.2 sky130_fd_pr__pfet_01v8_hvt
-------------------------------

The off currents of sky130_fd_pr__pfet_01v8_hvt are given in the following table.

.. table:: Off currents of sky130_fd_pr__pfet_01v8_hvt

   ==========  ==========  =================  ======  ======  =============  =========  ===========  =========
   W bin (um)  L bin (um)  W (um)             L (um)  Corner  Drain (pA)     Gate (pA)  Source (pA)  Body (pA)
   ==========  ==========  =================  ======  ======  =============  =========  ===========  =========
   0.42-0.55   0.15-0.18   0.42               0.15    tt      -2.25          0          0.00236      2.25
   0.42-0.55   0.15-0.18   0.48               0.15    tt      -1.86          0          0.00398      1.86
   0.42-0.55   0.15-0.18   0.545              0.15    tt      -1.45          0          0.00547      1.45
   0.42-0.55   0.15-0.18   0.42               0.15    ss      -1.71          0          0.0680       1.65
   0.42-0.55   0.15-0.18   0.48               0.15    ss      -1.78          0          0.159        1.63
   0.42-0.55   0.15-0.18   0.545              0.15    ss      -1.89          0          0.282        1.61
   0.42-0.55   0.18-0.25   0.42               0.18    tt      -1.80          0          7.77e-4      1.80
   0.42-0.55   0.18-0.25   0.48               0.18    tt      -1.62          0          7.66e-4      1.62
   0.42-0.55   0.18-0.25   0.545              0.18    tt      -1.43          0          6.98e-4      1.43
   0.42-0.55   0.18-0.25   0.42               0.18    ss      -1.60          0          0.0487       1.55
   0.42-0.55   0.18-0.25   0.48               0.18    ss      -1.64          0          0.0772       1.57
   0.42-0.55   0.18-0.25   0.545              0.18    ss      -1.69          0          0.103        1.58
   0.42-0.55   0.25-0.5    0.42               0.25    tt      -1.80          0          1.07e-4      1.80
   0.42-0.55   0.25-0.5    0.48               0.25    tt      -1.62          0          7.85e-5      1.62
   0.42-0.55   0.25-0.5    0.545              0.25    tt      -1.43          0          5.85e-5      1.43
   0.42-0.55   0.25-0.5    0.42               0.25    ss      -1.55          0          0.0223       1.52
   0.42-0.55   0.25-0.5    0.48               0.25    ss      -1.57          0          0.0251       1.54
   0.42-0.55   0.25-0.5    0.545              0.25    ss      -1.59          0          0.0265       1.57
   0.42-0.55   0.5-1       0.42               0.5     tt      -0.615         0          1.99e-5      0.615
   0.42-0.55   0.5-1       0.48               0.5     tt      -0.671         0          9.97e-6      0.671
   0.42-0.55   0.5-1       0.545              0.5     tt      -0.731         0          7.81e-6      0.731
   0.42-0.55   0.5-1       0.42, 0.48, 0.545  0.5     ss      stops ngspice
   0.55-1      0.15-0.18   0.55               0.15    tt      -1.42          0          0.00556      1.41
   0.55-1      0.15-0.18   0.77               0.15    tt      -1.46          0          0.00555      1.45
   0.55-1      0.15-0.18   0.995              0.15    tt      -1.50          0          0.00459      1.50
   0.55-1      0.15-0.18   0.55               0.15    ss      -1.91          0          0.352        1.56
   0.55-1      0.15-0.18   0.77               0.15    ss      -2.18          0          0.427        1.75
   0.55-1      0.15-0.18   0.995              0.15    ss      -2.39          0          0.441        1.95
   0.55-1      0.18-0.25   0.55               0.18    tt      -1.41          0          6.93e-4      1.41
   0.55-1      0.18-0.25   0.77               0.18    tt      -0.878         0          6.16e-4      0.877
   0.55-1      0.18-0.25   0.995              0.18    tt      -0.342         0          8.22e-4      0.341
   0.55-1      0.18-0.25   0.55               0.18    ss      -1.74          0          0.127        1.62
   0.55-1      0.18-0.25   0.77               0.18    ss      -1.74          0          0.111        1.63
   0.55-1      0.18-0.25   0.995              0.18    ss      -1.89          0          0.132        1.76
   0.55-1      0.25-0.5    0.55               0.25    tt      -1.41          0          5.68e-5      1.41
   0.55-1      0.25-0.5    0.77               0.25    tt      -0.228         0          5.72e-5      0.228
   0.55-1      0.25-0.5    0.995              0.25    tt      -0.0239        0          7.03e-5      0.0239
   0.55-1      0.25-0.5    0.55               0.25    ss      -1.79          0          0.0286       1.76
   0.55-1      0.25-0.5    0.77               0.25    ss      -1.54          0          0.0217       1.52
   0.55-1      0.25-0.5    0.995              0.25    ss      -1.72          0          0.0197       1.70
   0.55-1      0.5-1       0.55               0.5     tt      -0.736         0          7.81e-6      0.736
   0.55-1      0.5-1       0.77               0.5     tt      -0.511         0          8.67e-7      0.511
   0.55-1      0.5-1       0.995              0.5     tt      -0.287         0          8.67e-7      0.287
   0.55-1      0.5-1       0.55               0.5     ss      -1.40          0          0.00443      1.40
   0.55-1      0.5-1       0.77               0.5     ss      -1.58          0          0.00175      1.58
   0.55-1      0.5-1       0.995              0.5     ss      -1.78          0          0.00121      1.78
   1-3         0.15-0.18   1                  0.15    tt      -1.50          0          0.00457      1.50
   1-3         0.15-0.18   1.335              0.15    tt      -1.42          0          0.00464      1.41
   1-3         0.15-0.18   1.67               0.15    tt      -1.33          0          0.00483      1.32
   1-3         0.15-0.18   1                  0.15    ss      -2.38          0          0.434        1.95
   1-3         0.15-0.18   1.335              0.15    ss      -2.83          0          0.507        2.32
   1-3         0.15-0.18   1.67               0.15    ss      -3.29          0          0.590        2.70
   1-3         0.18-0.25   1                  0.18    tt      -0.330         0          8.29e-4      0.330
   1-3         0.18-0.25   1.335              0.18    tt      -0.512         0          6.83e-4      0.511
   1-3         0.18-0.25   1.67               0.18    tt      -0.693         0          6.83e-4      0.692
   1-3         0.18-0.25   1                  0.18    ss      -1.89          0          0.148        1.74
   1-3         0.18-0.25   1.335              0.18    ss      -2.27          0          0.127        2.15
   1-3         0.18-0.25   1.67               0.18    ss      -2.68          0          0.127        2.55
   1-3         0.25-0.5    1                  0.25    tt      -0.0217        0          6.85e-5      0.0216
   1-3         0.25-0.5    1.335              0.25    tt      -0.0531        0          3.99e-5      0.0531
   1-3         0.25-0.5    1.67               0.25    tt      -0.0957        0          3.30e-5      0.0957
   1-3         0.25-0.5    1                  0.25    ss      -1.72          0          0.0209       1.70
   1-3         0.25-0.5    1.335              0.25    ss      -2.10          0          0.0159       2.08
   1-3         0.25-0.5    1.67               0.25    ss      -2.48          0          0.0143       2.46
   1-3         0.5-1       1                  0.5     tt      -0.283         0          -8.67e-7     0.283
   1-3         0.5-1       1.335              0.5     tt      -0.178         0          1.73e-6      0.178
   1-3         0.5-1       1.67               0.5     tt      -0.139         0          3.47e-6      0.139
   1-3         0.5-1       1                  0.5     ss      -1.78          0          0.00141      1.78
   1-3         0.5-1       1.335              0.5     ss      -2.12          0          0.00166      2.11
   1-3         0.5-1       1.67               0.5     ss      -2.48          0          0.00237      2.47
   ==========  ==========  =================  ======  ======  =============  =========  ===========  =========

2.3 sky130_fd_pr__special_nfet_01v8
-----------------------------------

The off currents of sky130_fd_pr__special_nfet_01v8 are given in the following table.

.. table:: Off currents of sky130_fd_pr__special_nfet_01v8

   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========
   W bin (um)  L bin (um)  W (um)  L (um)  Corner  Drain (pA)  Gate (pA)  Source (pA)  Body (pA)
   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========
   0.36-0.39   0.15-0.18   0.36    0.15    tt      0.0411      0          -0.0406      -4.60e-4
   0.36-0.39   0.15-0.18   0.37    0.15    tt      0.0455      0          -0.0451      -4.70e-4
   0.36-0.39   0.15-0.18   0.385   0.15    tt      0.0518      0          -0.0513      -4.85e-4
   0.36-0.39   0.15-0.18   0.36    0.15    ss      1.22        0          -0.321       -0.902
   0.36-0.39   0.15-0.18   0.37    0.15    ss      1.23        0          -0.313       -0.916
   0.36-0.39   0.15-0.18   0.385   0.15    ss      1.24        0          -0.299       -0.938
   0.39-0.42   0.15-0.18   0.39    0.15    tt      0.0537      0          -0.0532      -4.90e-4
   0.39-0.42   0.15-0.18   0.4     0.15    tt      0.0443      0          -0.0438      -4.91e-4
   0.39-0.42   0.15-0.18   0.415   0.15    tt      0.0336      0          -0.0331      -4.94e-4
   0.39-0.42   0.15-0.18   0.39    0.15    ss      1.24        0          -0.294       -0.946
   0.39-0.42   0.15-0.18   0.4     0.15    ss      1.23        0          -0.270       -0.960
   0.39-0.42   0.15-0.18   0.415   0.15    ss      1.22        0          -0.238       -0.982
   ==========  ==========  ======  ======  ======  ==========  =========  ===========  =========

3. Bins that stop ngspice
=========================

The following bins stop ngspice, each with the message that stopped it.

.. table:: Bins that stop ngspice

   ===========================  ==========  ==========  ======  =========================================
   Model                        W bin (um)  L bin (um)  Corner  Message
   ===========================  ==========  ==========  ======  =========================================
   sky130_fd_pr__pfet_01v8_hvt  0.42-0.55   0.5-1       ss      ``Fatal: Dsub = -0.0586198 is negative.``
   ===========================  ==========  ==========  ======  =========================================
