Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each point is sized at tt and 27 C and then evaluated on all nine corner tables with its widths and currents held, at VDD = 1.14 V, the output common mode at VDD/2 and the input common mode at 0.2 V. The benches set the input common mode by a series source of -0.37 V from each output to the opposite input. A point's figure is its worst over the corners.

Every number on this page was made by ``pamkit size --explore`` at commit f232d4b. It drew 1000000 points in 236 s and kept 2748 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order of the table.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``tt_27: source saturation``
     - 203896
   * - ``tt_27: cmfb common mode``
     - 188783
   * - ``design: input sized``
     - 102030
   * - ``tt_27: sink saturation``
     - 70873
   * - ``tt_27: leg_bottom saturation``
     - 59714
   * - ``tt_125: source saturation``
     - 38238
   * - ``tt_27: leg_cascode saturation``
     - 35893
   * - ``design: top sized``
     - 25586
   * - ``tt_27: sink_replica saturation``
     - 24036
   * - ``tt_125: source_replica saturation``
     - 21222
   * - ``tt_27: cmfb correction in range``
     - 20674
   * - ``tt_-40: source saturation``
     - 16890
   * - ``tt_125: input saturation``
     - 15221
   * - ``tt_125: cmfb common mode``
     - 14501
   * - ``tt_125: tail_replica saturation``
     - 14267
   * - ``design: bottom sized``
     - 13654
   * - ``tt_27: tail saturation``
     - 8613
   * - ``tt_125: leg_bottom saturation``
     - 7979
   * - ``tt_27: cmfb_source saturation``
     - 7743
   * - ``ss_-40: source saturation``
     - 7636
   * - ``tt_125: bottom_replica saturation``
     - 7243
   * - ``tt_-40: cmfb correction in range``
     - 7225
   * - ``tt_-40: cmfb common mode``
     - 6567
   * - ``tt_27: sense_tail saturation``
     - 6317
   * - ``tt_-40: tail saturation``
     - 6248
   * - 70 other checks
     - 66203

Rows met
--------

Points among the kept ones whose worst figure meets each row, with the margin of the design space and at the row's limit. The margin of cm_error is taken off the 20 mV at which the benches withhold a figure.

.. list-table::
   :header-rows: 1

   * - row
     - margin
     - with the margin
     - at the limit
   * - ``dc_gain``
     - 3
     - 299
     - 881
   * - ``ugf``
     - 0.05
     - 70
     - 146
   * - ``pm``
     - 5
     - 1972
     - 2203
   * - ``cmfb_pm``
     - 10
     - 498
     - 834
   * - ``supply_current``
     - 0.05
     - 1269
     - 1751
   * - ``offset``
     - 0.25
     - 401
     - 711
   * - ``cm_error``
     - 0.01
     - 897
     - 2748

Points that meet every row: 0 with the margin, 0 at the limit.

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner.

Set with the margins: 0 points.

Set at the limits: 0 points.


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

