Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each point is sized at tt and 27 C and then evaluated on all nine corner tables with its widths and currents held, at VDD = 1.14 V, the output common mode at VDD/2 and the input common mode at 0.2 V. The benches set the input common mode by a series source of -0.37 V from each output to the opposite input. A point's figure is its worst over the corners.

Every number on this page was made by ``pamkit size --explore`` at commit 732f75f. It drew 1000000 points in 265 s and kept 7293 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order of the table.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``tt_27: source saturation``
     - 203896
   * - ``design: input sized``
     - 102030
   * - ``tt_125: tail_replica saturation``
     - 86040
   * - ``tt_27: sink saturation``
     - 70873
   * - ``tt_125: source saturation``
     - 67471
   * - ``tt_27: leg_bottom saturation``
     - 59714
   * - ``tt_125: source_replica saturation``
     - 44526
   * - ``tt_27: leg_cascode saturation``
     - 35893
   * - ``tt_-40: source saturation``
     - 30752
   * - ``tt_125: input saturation``
     - 27873
   * - ``design: top sized``
     - 25586
   * - ``tt_27: sink_replica saturation``
     - 24036
   * - ``ss_-40: source saturation``
     - 18583
   * - ``tt_125: bottom_replica saturation``
     - 15764
   * - ``design: bottom sized``
     - 13654
   * - ``tt_-40: sink_replica saturation``
     - 11786
   * - ``tt_125: leg_bottom saturation``
     - 10918
   * - ``ff_125: tail_replica saturation``
     - 9907
   * - ``ff_125: source saturation``
     - 9181
   * - ``tt_-40: tail saturation``
     - 8745
   * - ``tt_27: tail saturation``
     - 8613
   * - ``tt_-40: sense saturation``
     - 8500
   * - ``tt_27: cmfb_source saturation``
     - 7743
   * - ``tt_-40: sink saturation``
     - 7409
   * - ``tt_27: sense_tail saturation``
     - 6317
   * - 62 other checks
     - 76897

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
     - 757
     - 2295
   * - ``ugf``
     - 0.05
     - 179
     - 378
   * - ``pm``
     - 5
     - 5333
     - 5926
   * - ``cmfb_pm``
     - 10
     - 1733
     - 2734
   * - ``supply_current``
     - 0.05
     - 6033
     - 7204
   * - ``offset``
     - 0.25
     - 992
     - 1735
   * - ``cm_error``
     - 0.01
     - 6745
     - 7293

Points that meet every row: 0 with the margin, 12 at the limit.

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner.

Set with the margins: 0 points.

Set at the limits: 7 points.

.. list-table::
   :header-rows: 1

   * - point
     - ``supply_current`` (uA)
     - ``offset`` (mV)
     - ``area`` (um2)
     - ``pm`` (deg)
     - ``ugf`` (MHz)
     - ``dc_gain`` (dB)
     - ``cmfb_pm`` (deg)
     - ``cm_error`` (mV)
   * - 1
     - 135 (``tt_27``)
     - 5.13 (``ff_-40``)
     - 9.78e+04 (``tt_27``)
     - 81.4 (``ss_-40``)
     - 21.2 (``ff_125``)
     - 51 (``ss_-40``)
     - 47.4 (``ff_125``)
     - 5.63 (``ss_-40``)
   * - 2
     - 134 (``tt_27``)
     - 4.16 (``ff_-40``)
     - 1.98e+04 (``tt_27``)
     - 81.2 (``ss_-40``)
     - 20.6 (``ff_125``)
     - 54.4 (``ff_125``)
     - 45.2 (``tt_-40``)
     - 1.38 (``ss_-40``)
   * - 3
     - 134 (``tt_27``)
     - 4.8 (``ff_-40``)
     - 1.23e+05 (``tt_27``)
     - 82.3 (``ss_-40``)
     - 21.4 (``ff_125``)
     - 50.5 (``ff_125``)
     - 56.4 (``ff_-40``)
     - 4.3 (``ss_-40``)
   * - 4
     - 127 (``tt_27``)
     - 5.45 (``tt_-40``)
     - 2e+04 (``tt_27``)
     - 79.3 (``ss_-40``)
     - 20.3 (``ff_125``)
     - 50.7 (``ff_125``)
     - 47.7 (``ff_-40``)
     - 11.2 (``ss_-40``)
   * - 5
     - 132 (``tt_27``)
     - 5.43 (``ff_-40``)
     - 5.52e+04 (``tt_27``)
     - 82.1 (``ss_-40``)
     - 20.3 (``ff_125``)
     - 53.3 (``ss_-40``)
     - 50.4 (``ff_125``)
     - 7.89 (``ss_-40``)
   * - 6
     - 136 (``tt_27``)
     - 5.81 (``ss_-40``)
     - 1.1e+04 (``tt_27``)
     - 85.7 (``ss_-40``)
     - 20 (``ff_125``)
     - 51.5 (``ff_125``)
     - 64.1 (``ff_27``)
     - 3.91 (``ss_-40``)
   * - 7
     - 145 (``tt_27``)
     - 5.55 (``ff_-40``)
     - 3.77e+04 (``tt_27``)
     - 84.7 (``ss_-40``)
     - 22 (``ff_125``)
     - 52.6 (``ss_-40``)
     - 54.9 (``ff_125``)
     - 4.81 (``ss_-40``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

