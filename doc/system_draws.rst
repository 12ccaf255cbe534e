Whole IP on mismatch draws
==========================

The rows function_typical and function_corners run the whole-IP bench
without mismatch. ``make system-draws`` runs the same bench on two fixed
mismatch draws at each of the three corners as well, beside its three runs
without mismatch, through ``signoff sim sweeps/draws.toml system``. Each
run trims both ranges with the logic's own co-simulated search, shows the
bar of light on pixels 20 to 30 in each range at the stored code, and
fires one pulse pair at code 31. The bar's P levels come from the row
alone on the same draw, which the bench checks with the threshold shifts
that every one of its decks prints. A run fails on any failed part: a
trim without CAL_DONE, a boundary more than one pixel off, a false pixel,
an EDGE that changes after its window opens, P more than 1 mV from its
level when the window opens, a phase charge more than 5% from 270 nC or an
imbalance over 1%.

The sweep took 2.3 CPU hours, so it runs outside CI. You can run it
with ``make system-draws``, which runs four at a time unless JOBS is given.

Results
-------

The table gives the run of commit 470a17c (2026-12-21) on the extracted
row and bias generator, with the stimulator and the logic from their
schematics. All nine runs met every part, so the sweep's row
function_draws is met on 6 of 6 draws. The dim window opens at 16 ms.

=======  ======  ============  ===========  ===========  =====================  =================  ==========
Corner   Draw    Codes         Boundary     False        Last EDGE change,      Imbalance (%)      CPU (min)
                 bright, dim   error (px)   pixels       bright, dim (ms)
=======  ======  ============  ===========  ===========  =====================  =================  ==========
tt       none    1, 1          0, 0         0, 0         0.56, 6.32             0.172              10.5
tt       1       2, 2          0, 0         0, 0         0.53, 6.77             0.171              18.6
tt       2       2, 2          0, 0         0, 0         0.50, 8.55             0.175              18.2
ss_cold  none    1, 1          0, 0         0, 0         0.47, 7.39             0.179              9.2
ss_cold  1       2, 2          0, 0         0, 0         0.43, 7.78             0.177              20.5
ss_cold  2       2, 2          0, 0         0, 0         0.42, 10.23            0.181              20.9
ff_hot   none    1, 1          0, 0         0, 0         0.64, 6.30             0.180              8.9
ff_hot   1       2, 2          0, 0         0, 0         0.63, 6.94             0.178              15.8
ff_hot   2       2, 2          0, 0         0, 0         0.66, 8.77             0.183              15.6
=======  ======  ============  ===========  ===========  =====================  =================  ==========

On every draw both edge maps flag pixels 20 and 30 alone, and P stood
within 0.105 mV of its level from the row alone when the windows opened.
Without mismatch the bright map at code 1 flags 20, 21, 29 and 30, the
second pixels being one pixel from their boundary. A draw runs about twice
as long as a run without mismatch, mostly in the bright search, whose
pixels switch at slightly different times on a draw.
