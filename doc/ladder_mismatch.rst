Ladder mismatch
===============

The rppd units of the R-2R ladders mismatch like any other device, so each ladder weight of a sample differs
from its nominal value. This note gives the size of that error and its effect on the linearity loop, and shows
that the linearity bench can read it from the state in which it reads every pair's current, without further
states.

Weights under mismatch
----------------------

The schematic ladder ``dac_ladder`` (fifteen units of w = 0.5 um and l = 20.88 um) was simulated with the
kit's ``res_typ_mismatch``, ``res_wcs_mismatch`` and ``res_bcs_mismatch`` sections at tt (27 C), ss_hot
(125 C) and ff_cold (-40 C), with seeds 1, 2 and 3. One deck a corner holds 1,000 copies of the ladder,
because the kit draws mismatch per instance. Each copy has its output held at VREF = 0.5 V by a source of its
own and an ideal sink of the branch current (1.12 uA) on the node of each bit, switched on one bit at a time,
and 200 single units with 10 mV across them give the spread of one unit. The weight of a bit is the output
current above the zero state over the branch current. The decks are in ``tests/cases/ladder-mismatch/`` and
are written and read by ``cargo run --release --example ladder_mismatch``, whose tests cover the nodal
solution, the weights and the sums in LSB.

.. list-table:: Sigma of each weight (1,000 ladders), and of one unit (200 units)
   :header-rows: 1

   * - corner
     - unit
     - bit 0 (1/8)
     - bit 1 (1/4)
     - bit 2 (1/2)
     - bit 3 (1)
   * - tt
     - 0.639%
     - 0.518%
     - 0.455%
     - 0.350%
     - 0
   * - ss_hot
     - 0.641%
     - 0.530%
     - 0.435%
     - 0.337%
     - 0
   * - ff_cold
     - 0.582%
     - 0.511%
     - 0.450%
     - 0.342%
     - 0

The weight of bit 3 is exact, because its branch feeds the output node, which is held at VREF. The other
sigmas agree within 10% with the first-order sensitivities of the ladder to its units, taken with the unit's
sigma of the same run (0.35% for bit 2 at tt by both), which is the scatter of a sigma from 200 units. The mean of each weight lies within 0.03% of its ideal
value.

Bit k carries 2^k LSB, so a relative error e_k of its weight moves the output by 2^k e_k LSB. At the carry from
code 15 to code 16 of one output, the sum of these errors over the four bits enters the DNL with the opposite
sign and the INL of code 15 with its own. That sum had a sigma of 0.025 LSB at every corner (0.0251, 0.0240
and 0.0247 LSB) and reached 0.094 LSB in the worst of the 1,000 ladders. It repeats at every unary carry of
that output.

Effect on the loop
------------------

The loop was run on the sample in ``tests/cases/linearity/sample.txt`` (branch sigma 0.63%, the sizing target)
with ideal ladders, and again with the four simulated ladders of each of 250 chips (OUTP and OUTN of A, then
of B) in place of the ideal ones, with the loop's own settings (10,000 virtual chips, fixed seed). With ideal
ladders it gave ``dnl_p99_lsb`` = 0.3685 and ``inl_p95_lsb`` = 0.8536.

.. list-table:: Change of the loop's figures by each chip's ladders (250 chips)
   :header-rows: 1

   * - corner
     - dnl_p99 mean
     - dnl_p99 p95 of the magnitude
     - dnl_p99 largest
     - beyond 0.01 LSB
     - inl_p95 mean
     - inl_p95 p95 of the magnitude
     - inl_p95 largest
     - beyond 0.01 LSB
   * - tt
     - +0.021
     - 0.040
     - 0.066
     - 209
     - +0.011
     - 0.020
     - 0.033
     - 120
   * - ss_hot
     - +0.019
     - 0.038
     - 0.052
     - 205
     - +0.010
     - 0.020
     - 0.030
     - 99
   * - ff_cold
     - +0.020
     - 0.039
     - 0.057
     - 212
     - +0.011
     - 0.021
     - 0.028
     - 112

Left out of the loop, ladder mismatch therefore changes ``dnl_p99_lsb`` by more than 0.01 LSB in 82% to 85% of
chips and ``inl_p95_lsb`` in 40% to 48%, by up to 0.066 LSB and 0.033 LSB, and both read low by about 0.02 and
0.01 LSB on average. Nominal weights alone are not enough.

Reading the weights in the zero state
-------------------------------------

The kit's r3_cmc model reports the resistance of each unit as the operating-point parameter ``r_dc``
(``@n.xdut.X44.nr1[r_dc]`` for the rppd X44 of the extracted matrix), including its mismatch, also when no
current flows. A nodal solution of the ladder from the resistances printed in the zero state reproduced the
simulated weights of 100 ladders a corner within 6e-9 %.

On the extracted matrix the nodal solution sees only the rppd and not the wiring, so a sample's weight is taken
as the nominal extracted weight times the ratio of the nodal weight from the sample's resistances to the nodal
weight from equal units. This was checked once at tt on the sample of seed 1, with the ``ladder`` bench run
nominal and under that sample's mismatch header, and the 52 ladder resistances printed from the warm op of its
zero state. The sample's weights differed from the nominal ones by up to 0.79% (bit 0 of OUTN_B), and the
prediction matched all 16 within 0.0036%. The error at code 15 of the four ladders was -0.0113, +0.0309,
+0.0159 and +0.0377 LSB, predicted within 1.3e-4 LSB, against 0.0013 to 0.0020 LSB at nominal models. The
ladder states therefore run once a corner at nominal models, and each sample adds no state for its ladders.

Note that the ``ladder_weights`` row holds nominal weights to 0.5%. Under mismatch a bit-0 weight has a sigma
of about 0.52%, and the sample of seed 1 read ``ladder_weight_pct`` = 0.834, so the row must stay a nominal
one.
