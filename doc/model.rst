Row model
=========

The row model is a Verilog-A pixel (``model/akeril_pixel.va``, compiled by
OpenVAF) placed 50 times in a chain by ``model/row50_model.spice``, with the
ports of the transistor row except the bias lines. It is a DC model. It
holds the equations that the pixel is designed to, with parameters that
block simulations of the pixel and the bias generator give at the corner,
so you can use it where a transistor run would take too long.

Equations
---------

Each pixel reads its photocurrent I_ph across a 1 kOhm sense resistance
from VDD, which keeps PD within 25 uV of VDD at 25 nA.

In weak inversion the pfet diffusor is linear in the pseudo-voltage of its
nodes, so the model's H node carries that pseudo-voltage, scaled so that
V(H) times g_unit is the pixel's vertical current I_v. At every node:

.. code-block:: text

   gain_h I_ph = g_unit V(H) + lambda^2 g_unit (2 V(H) - V(H_left) - V(H_right))

which makes the vertical currents a linear spatial low-pass of the
injected ones, with space constant lambda. Lambda and the floor current
follow RANGE.

The bipolar cell compares

.. code-block:: text

   I_iso = gain_iso I_ph
   threshold = (1 + trim_step code) gain_smt I_v + I_floor

and EDGE rises smoothly from 0 to VDD where I_iso exceeds the threshold,
over a relative width of 1%. The code comes from TRIM0 to TRIM3 at half the
supply. The instance parameters error_iso, error_h and error_smt give one
pixel's gain errors for mismatch draws.

The model holds no time constant. It leaves out Mp1's log law, which no
copy sees, the clamps of B, the inverter's trip and hysteresis, and noise.

Parameters
----------

The command bench ``model_profile`` runs one deck of the pixel (schematic,
with its wire loads) and the bias generator (extracted) at the corner. In
each range a lit and an unlit pixel are joined by the lit pixel's lateral,
as in the row, and B is held at 0.75 V. The copy gains, the mirror and the
trim step come from the lit bright pixel. Lambda squared is the pair's
lateral current over the difference of its two vertical currents, and the
floor is Mfl's current in the lit pixel.

======================  ========  ========  ========
Parameter               tt        ss_cold   ff_hot
======================  ========  ========  ========
gain_iso                0.4966    0.4976    0.4926
gain_h                  0.4967    0.4976    0.4933
gain_smt                0.9999    0.9998    0.9999
trim_step               0.0998    0.0998    0.0998
lambda_bright           1.047     1.081     1.039
lambda_dim              1.247     1.264     1.233
floor_bright (pA)       56.7      54.7      52.2
floor_dim (pA)          0.199     0.184     0.236
======================  ========  ========  ========

The copy gains are read in the bright range only. In the dim range the
smoothed copy's gain is 0.988 at tt and 0.973 at ff_hot, so the model's
ratio of I_iso to the smoothed copy is 1.2% to 4.4% off there, up to 0.44
of a trim step.

Agreement with the transistors
------------------------------

The same bench runs the transistor row (six extracted slices, pixels 49 and
50 schematic, the extracted bias generator) and the model row on the bright
bar (25 nA on pixels 20 to 30, 10 pA elsewhere, 0.5 pA dark current), and
compares the vertical current of every pixel. The figure model_profile.error_pct
is the largest difference as a share of the transistor profile's swing,
and the specification allows 10% at each corner.

========  ==========  =============
Corner    error_pct   Worst pixel
========  ==========  =============
tt        1.77        20
ss_cold   3.27        20
ff_hot    1.76        20
========  ==========  =============

These come from ``signoff sim signoff/akeril.toml model_profile --corner C``
on commit bb90867, nominal devices, 0.3 to 0.6 CPU minutes each. The worst
pixel is the first lit one, where the profile is steepest. At ss_cold the
model reads 4.3% low at pixel 20 and 28% high at pixel 16, where the profile
has fallen to 1.6% of its swing. Far from the bar the transistor profile
falls faster than the model's (0.36 from pixel 17 to 16, against 0.41),
which one lambda a range does not follow.

The figure is taken on the vertical currents, which the diffusor makes a
linear low-pass of the injected ones. The bench also prints h_error_pct,
which gates nothing: the same comparison on H's voltage, with each model
current placed on the transistor row's own curve of H against the
logarithm of its vertical current. It reads 9.77% of a 294 mV swing at tt,
and the same comparison read 9.21% at ss_cold and 10.49% at ff_hot (runs
of bb90867 above), at pixel 13 or 14, where the model's current is about
2.6 times the transistors'. One lambda a range cannot follow the tail,
whose space constant falls with the current in the bright range, so use
the model for the bar and its first few pixels outside, not for the dark
tail's absolute level.

The figure follows the pixel by construction. A slip inside the pixel
(Ms at L = 8 um in both the schematic and the layout, which LVS passes) moves
lambda_bright from 1.047 to 0.658 in the blocks and the model with it, so
model_profile stays at 1.47% at tt (``signoff sim`` on a patched copy of
bb90867). The row's wiring is checked on its own
by the tcltest row-1, because a slip of the chain away from the bar (slice
1 or 6) moves no pixel of the profile by more than 0.12%.

Planted fault
-------------

``tests/faults/row_wrong_neighbour.patch`` joins slice 3's right end (pixel
24's lateral) to h17 instead of h25 in ``spice/row50.spice``. The model's
parameters come from the pixel and its pair, which do not see the row's
wiring, so the model keeps the right chain and model_profile reads 27.5%
at tt (``signoff sim`` on a patched copy of eec6668).
