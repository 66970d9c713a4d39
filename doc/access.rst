..
   ---------------------------------------------------------------------------
   access.rst : pin access of the row cells
   ---------------------------------------------------------------------------

==========
Pin access
==========

:Generated: by ``make access`` (cotune.access), do not edit
:Run: 2026-12-21, sources at commit 2ed2a9c, OpenROAD 26Q2

1. Method
=========

Every row cell is placed once between tap cells on a row of orientation N,
and again on a row of orientation FS, which lies above an empty N row as it
would in a block. Every signal pin is given a net of its own, and the supply
pins are left unconnected. OpenROAD reads the kit's technology LEF and the
cell LEFs, makes the tracks of the rule table, and runs its pin access with
met1 to met4 as signal layers. An li1 pin is reached through an mcon from
met1, so an access point counts when it is usable and lies where an li1
vertical track crosses a met1 horizontal track. The tracks are read back from
the database.

A signal pin passes when it has at least 2 such points in each orientation.

2. Counts
=========

The following table gives the points of each signal pin on a track crossing
and in all, in each orientation. Every signal pin has enough points on a track
crossing in both orientations.

=============  ===  ==========  =====  ===========  ======  =======
Cell           Pin  N on track  N all  FS on track  FS all  Verdict
=============  ===  ==========  =====  ===========  ======  =======
co12t_inv_1    A    5           5      5            5       pass
co12t_inv_1    Y    10          10     10           10      pass
co12t_conb_1   HI   8           8      8            8       pass
co12t_conb_1   LO   8           8      8            8       pass
co12t_xor2_1   A    2           6      2            6       pass
co12t_xor2_1   B    2           5      2            5       pass
co12t_xor2_1   X    3           3      3            3       pass
co12t_xnor2_1  A    2           5      2            5       pass
co12t_xnor2_1  B    2           4      2            4       pass
co12t_xnor2_1  Y    2           6      2            6       pass
co12t_cmp1_1   A    4           4      4            4       pass
co12t_cmp1_1   B    5           5      5            5       pass
co12t_cmp1_1   GT   2           4      2            4       pass
co12t_cmp1_1   EQ   2           6      2            6       pass
=============  ===  ==========  =====  ===========  ======  =======
