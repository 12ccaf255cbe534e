Row model records
=================

The Verilog-A row model solves the row in milliseconds, where the
transistor row takes minutes, so it carries the records that the sign-off
benches cannot afford: the trim search over hundreds of mismatch draws, and
bars and gaps of every width and place. Every figure on this page comes
from the model, from DC operating points with no noise and no time. The
settle and watch of the logic's search, the pixel's response and the noise
rows are judged only by the transistor benches.

The model
---------

model/row50_model.spice holds 50 instances of the pixel model of
model/akeril_pixel.va, joined through H as in the transistor row and open at
both ends. Each pixel reads its photocurrent across a sense resistance from
VDD and injects a copy of gain_h into its H node. H carries the diffusor's
pseudo-voltage, with a vertical conductance g_unit and a lateral conductance
of lambda squared times g_unit to the right neighbour. EDGE is high where

  I_iso > (1 + trim_step x code) I_smt + I_floor

with I_iso = gain_iso (1 + error_iso) I_photo and I_smt = gain_smt (1 +
error_smt) I_vertical. Lambda and I_floor follow RANGE. The instance
parameters error_iso, error_h and error_smt hold one pixel's copy errors, so
a mismatch draw is a set of 150 numbers.

Running
-------

You run the records from the project's root after ``make all``:

===============  ==============================================================
Target           Runs
===============  ==============================================================
model-profiles   ``signoff sim signoff/akeril.toml model_profile`` at tt,
                 ss_cold and ff_hot, in build/model/profile/CORNER
model-mismatch   ``signoff sim sweeps/model.toml model_mismatch`` with 50
                 samples at each corner, in build/model/mismatch/CORNER
model-search     both of the above, then scripts/model_search.tcl
model-scenes     model-profiles, then scripts/model_scenes.tcl
===============  ==============================================================

The signoff runs are kept in build/model, so make repeats them only when the
netlists, the layouts or their scripts change. Each of the two scripts
rewrites its own section below and leaves the rest of this page as it is.
The model's parameters at a corner are read from the log of that corner's
model_profile run, and the script stops if a parameter is missing, printed
twice or not a positive number. The copy errors are measured on the kit's
own mismatch, in lone schematic pixels of sweeps/model.toml. A drawn
slice splits Mp2 and its partners into units of the same total area, so the
kit gives them the same sigma.

What the model leaves out
-------------------------

The model draws only the three copy errors of each pixel. The following
are not in it, so the records below do not cover them:

- Mismatch of Mv, whose vertical conductance is g_unit in every pixel.
- Mismatch of the trim units and of the floor device, because trim_step and
  I_floor are shared by the row.
- Mismatch of the bias generator, which moves lambda and I_floor of the
  whole row together.
- The dim range's own copy gains. The model takes gain_iso, gain_h and
  gain_smt from the bright lit pixel in both ranges, and the mean ratios in
  the mismatch table show how far the dim copies sit from them.
- The logic's timing. The model's search judges each code at its operating
  point, so a pixel just below its threshold counts as quiet, where the
  logic's 1 ms watch can still see it before its slow release. The
  logic's search can therefore store a higher code than the model's on some
  draws.

.. begin model-search
.. end model-search

.. begin model-scenes
.. end model-scenes
