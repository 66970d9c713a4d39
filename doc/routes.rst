..
   ---------------------------------------------------------------------------
   routes.rst : layout route of every cell of the library
   ---------------------------------------------------------------------------

=============
Layout routes
=============

:Generated: by ``make routes`` (cotune.routes), do not edit
:Run: 2026-12-20, sources at commit fdb37e5, ``python -m cotune.routes --signoff signoff``
:Packages: PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7
:Sign-off: signoff 1.6c

1. Design
=========

Every cell of the library is first built through PDKMaster with c4m-flexcell
and c4m-pdk-sky130 on a canvas set to the co12t row. A cell takes that route
only when it builds there, meets the row template and has no error in the DRC
of ``signoff``. Every other cell takes the gdstk route and is drawn by the
project's generator (cotune.layout). The row template asks for met1 rails
centred on the cell edges, separate tap cells, areaid.standardc over the whole
cell, the port names of the cell table and li1 pins that cover a site centre.
In this run 5 of 11 cells build on the row canvas, and none of them meets the
row template, so every cell takes the gdstk route.

2. Canvas
=========

The canvas is given the following arguments, each read from the rule table of
the row.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Argument
     - Value
     - Rule table key
   * - ``cell_height``
     - 4.08
     - ``row.height``
   * - ``cell_horplacement_grid``
     - 0.46
     - ``row.site_width``
   * - ``m1_vssrail_width``
     - 0.48
     - ``rails.metal_width``
   * - ``m1_vddrail_width``
     - 0.48
     - ``rails.metal_width``
   * - ``well_edge_height``
     - 1.95
     - ``wells.nwell_bottom``
   * - ``nmos``
     - nfet_01v8
     - ``devices.pull_down``
   * - ``nmos_min_w``
     - 0.36
     - ``devices.min_width_pull_down``
   * - ``pmos``
     - pfet_01v8_hvt
     - ``devices.pull_up``
   * - ``pmos_min_w``
     - 0.42
     - ``devices.min_width_pull_up``
   * - ``l``
     - 0.15
     - ``devices.min_length``
   * - ``inside``
     - areaid.standardc
     - ``layers``

Each cell is asked of the factory with the call in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Cell
     - Factory call
     - Nearest kit cells
   * - co12t_inv_1
     - ``inv(drive=1)``
     - sky130_fd_sc_hd__inv_1
   * - co12t_inv_4
     - ``inv(drive=4)``
     - sky130_fd_sc_hd__inv_4
   * - co12t_buf_2
     - ``buf(drive=2)``
     - sky130_fd_sc_hd__buf_2
   * - co12t_conb_1
     - ``zeroone()``
     - sky130_fd_sc_hd__conb_1
   * - co12t_tap_1
     - ``fill(well_tie=True)``
     - sky130_fd_sc_hd__tapvpwrvgnd_1
   * - co12t_fill_1
     - ``fill()``
     - sky130_fd_sc_hd__fill_1
   * - co12t_xor2_1
     - ``xor()``
     - sky130_fd_sc_hd__xor2_1
   * - co12t_xor2_2
     - ``xor(drive=2)``
     - sky130_fd_sc_hd__xor2_2
   * - co12t_xnor2_1
     - ``xor(inverted=True)``
     - sky130_fd_sc_hd__xnor2_1
   * - co12t_xor3_1
     - ``xor(inputs=3)``
     - sky130_fd_sc_hd__xor3_1
   * - co12t_cmp1_1
     - none
     - sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__nor2b_1

3. Routes
=========

The route of each cell, the outcome of its c4m-flexcell build, the DRC errors
of that build and the widths in sites are given in the following table. The
gdstk width is that of the project's generator and the kit width that of the
nearest sky130_fd_sc_hd cells, added up where there are two.

.. list-table::
   :header-rows: 1
   :widths: 12 7 16 13 7 6 39

   * - Cell
     - Route
     - c4m-flexcell outcome
     - DRC of the build
     - Sites, gdstk
     - Sites, kit
     - Reason
   * - co12t_inv_1
     - gdstk
     - builds (inv_x1)
     - Magic 139, KLayout 10
     - 3
     - 3
     - Its rails are li1 strips inside the cell edge, not met1 rails centred
       on the edge. It carries its own well taps. Its labels are i, nq, vdd,
       vss, not A, Y, VPWR, VGND. Its DRC is not clean.
   * - co12t_inv_4
     - gdstk
     - builds (inv_x4)
     - Magic 346, KLayout 26
     - not drawn yet
     - 5
     - Its rails are li1 strips inside the cell edge, not met1 rails centred
       on the edge. It carries its own well taps. Its labels are i, nq, vdd,
       vss, not A, Y, VPWR, VGND. Its DRC is not clean.
   * - co12t_buf_2
     - gdstk
     - ValueError: Not enough height for fitting one row
     - not built
     - not drawn yet
     - 4
     - The devices do not fit the row height at the minimum widths of the rule
       table. With both minimum widths raised to 0.50 um it builds (buf_x2)
       but misses the row template too (rails, taps, labels, pins).
   * - co12t_conb_1
     - gdstk
     - builds (zeroone_x1)
     - Magic 124, KLayout 7
     - 3
     - 3
     - Its rails are li1 strips inside the cell edge, not met1 rails centred
       on the edge. It carries its own well taps. Its labels are one, vdd,
       vss, zero, not HI, LO, VPWR, VGND. Its DRC is not clean.
   * - co12t_tap_1
     - gdstk
     - builds (tie)
     - Magic 16, KLayout 3
     - 1
     - 1
     - Its rails are li1 strips inside the cell edge, not met1 rails centred
       on the edge. Its labels are vdd, vss, not VPWR, VGND. Its DRC is not
       clean.
   * - co12t_fill_1
     - gdstk
     - builds (fill)
     - Magic 2, KLayout 1
     - not drawn yet
     - 1
     - Its rails are li1 strips inside the cell edge, not met1 rails centred
       on the edge. Its labels are vdd, vss, not VPWR, VGND. Its DRC is not
       clean.
   * - co12t_xor2_1
     - gdstk
     - ValueError: Not enough height for fitting one row
     - not built
     - 8
     - 7
     - The devices do not fit the row height at the minimum widths of the rule
       table. With both minimum widths raised to 0.50 um it builds (xor2_x0)
       but misses the row template too (rails, taps, labels, pins).
   * - co12t_xor2_2
     - gdstk
     - ValueError: Not enough height for fitting one row
     - not built
     - not drawn yet
     - 13
     - The devices do not fit the row height at the minimum widths of the rule
       table. With both minimum widths raised to 0.50 um the factory returns
       the wrong cell (xor2_x0 has drive 0, not 2).
   * - co12t_xnor2_1
     - gdstk
     - ValueError: Not enough height for fitting one row
     - not built
     - 8
     - 7
     - The devices do not fit the row height at the minimum widths of the rule
       table. With both minimum widths raised to 0.50 um the factory returns
       the wrong cell (nexor2_x0 has pins i0, i1, q).
   * - co12t_xor3_1
     - gdstk
     - NotImplementedError: xor with number of inputs not 2
     - not built
     - not drawn yet
     - 19
     - c4m-flexcell does not implement this cell.
   * - co12t_cmp1_1
     - gdstk
     - no such cell in c4m-flexcell
     - not built
     - 12
     - 12
     - c4m-flexcell has no generator for this function.

4. Notes
========

The DRC column gives the errors found by Magic's full rules and by the kit's
KLayout deck apart, each added up over the rules. Each build is judged alone
(``row = false``), because ``signoff`` places a row cell between taps only
from its LEF and c4m-flexcell writes none. Rules that only a row can meet,
such as the width of a one-site well, count as errors here. The DRC leaves out
what ``signoff`` notes: density rules run only on cells with density = true
and antenna rules are not run.

The builds are written to build/routes/gds/CELL.gds, the builds with raised
widths to build/routes/raised/CELL.gds and the sign-off report to
build/signoff/flexcell/report.json.
