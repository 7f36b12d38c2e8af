Plots of the datasheet
======================

The PNG files in this folder are generated; do not edit them.
``error_after_trim.png`` and ``ring_pair_tt.png`` are written by
``scripts/plots.tcl`` (``make plots RUN=... CHAR=...``) from the logs of a
finished sign-off run and of ``make char-vcro`` at tt. ``vcro_pair_layout.png``
is written by ``make layout-plot`` from the drawn ring pair, through KLayout,
whose batch mode takes Python or Ruby scripts only, so its plot script
(layout/vcro_pair_plot.py) is the one script of the project that is not Tcl.
The runs that made the committed plots are named in the datasheet.
