..
   ---------------------------------------------------------------------------
   benches.rst : DC benches of the inverter and the tie cell
   ---------------------------------------------------------------------------

==========
DC benches
==========

1. Inverter DC transfer
=======================

The input of co12t_inv_1 is swept from 0 V to VDD in 1 mV steps on the
netlist that ``signoff extract`` writes, with VPB on VPWR, VNB on VGND and the
output open. The deck (benches/inv_1_dc.sp) gives the switching threshold VM,
where the output equals the input, and the two points where the gain is -1.
VIL is the lower of these and VIH the upper. VOH and VOL are the outputs at
VIL and VIH, so NML = VIL - VOL and NMH = VOH - VIH. Sign-off runs the deck at
every library corner and judges its [[spec]] rows in signoff/cotune.toml,
where each limit carries its reason. VM and both margins are bounded as shares
of VDD, so one limit serves both corners.

The figures of run B1 are given in the following table.

.. table:: DC transfer of co12t_inv_1, run B1

   ==========  ==============  ======  ======
   Row         Figure          tt      ss
   ==========  ==============  ======  ======
   inv_1_vm    VM / VDD        0.438   0.456
   inv_1_nml   NML / VDD       0.367   0.389
   inv_1_nmh   NMH / VDD       0.500   0.481
   inv_1_gain  peak gain       23.27   24.75
   ==========  ==============  ======  ======

co12t_inv_4 joins the bench with a deck and rows of its own once it is drawn.

2. Tie outputs
==============

co12t_conb_1 is a cross-coupled pair. Its hvt pfet drives HI with its gate on
LO, and its nfet drives LO with its gate on HI, so no gate sits on a rail. The
deck (benches/conb_1_dc.sp) holds four cells, and each has one output loaded
by a DC current source while the other output is open. The current is 1 uA,
given once in the deck, and is drawn from the output (sink) or driven into it
(source). Each figure is the move of the output in the direction that its load
pushes it, in mV, so a load of the wrong sense reads negative and fails its
row.

The figures of run B1 are given in the following table.

.. table:: Tie output moves under 1 uA, run B1

   ==============  ============================  =====  =====
   Row             Figure                        tt     ss
   ==============  ============================  =====  =====
   conb_hi_sink    HI fall, load drawn (mV)      10.49  15.77
   conb_hi_source  HI rise, load driven (mV)     10.41  15.47
   conb_lo_source  LO rise, load driven (mV)     2.300  3.900
   conb_lo_sink    LO fall, load drawn (mV)      2.297  3.884
   ==============  ============================  =====  =====

A tie output feeds gates only, so its real load is leakage of a few pA. Note
that the pair holds its levels through feedback, so a load far above the
bench's weakens the gate drive of the other device as well and can flip the
cell.

3. Second simulations
=====================

The decks define their own figures, so a deck that swaps a pair of margins or
loads an output in the wrong sense would still be signed off. ``make
crosscheck`` (cotune.crosscheck) therefore recomputes every row of both
benches at tt from a simulation written apart from the decks, and fails when a
row of the sign-off spec table differs from it by more than 1 %.

- Transfer. The engine sweeps the same extracted netlist in 2 mV steps and
  prints every point. The threshold and the unity-gain points are then found
  in Python, from finite differences of the printed curve, by linear
  interpolation.
- Tie. The driver of each output is taken alone from the extracted netlist,
  with its gate at the rail where the other output sits, and loaded with the
  current read from the deck.

The agreement in run B1 is given in the following table.

.. table:: Sign-off rows against the second simulations at tt, run B1

   ==============  =========  ==========  ==========
   Row             Sign-off   Second      Apart (%)
   ==============  =========  ==========  ==========
   inv_1_vm        0.43778    0.43779     0.00
   inv_1_nml       0.36680    0.36681     0.00
   inv_1_nmh       0.49975    0.49974     0.00
   inv_1_gain      23.269     23.265      0.02
   conb_hi_sink    10.491     10.491      0.00
   conb_hi_source  10.407     10.407      0.00
   conb_lo_source  2.3004     2.3004      0.00
   conb_lo_sink    2.2969     2.2969      0.00
   ==============  =========  ==========  ==========

The test cases of tests/test_crosscheck.py show that the check catches margins
exchanged between the NML and NMH rows (0.367 against 0.500 at tt), a tie
figure of the wrong sign, a row just over 1 % on either side, a row or corner
missing from the table, a row given twice at one corner, a schematic row
before or after its layout row, and a missing, garbled or non-finite table.
The table is read only when every row comes from the extracted layout. The
sink and source moves of one tie output differ by 0.8 % (HI) and 0.15 % (LO),
so a deck that exchanges them is not caught. That case stands in the tests as
a listed miss, and on the pending list.

4. Run
======

Run B1 is ``make check`` on a clean clone at commit b3d3d22, on 2026-12-20,
with ngspice-45 and the models of sky130A libs.tech/combined. The bench
figures are read from build/signoff/cotune/spec/values.csv, which ``signoff
run`` writes, and the second simulations from the output of ``make
crosscheck``.
