pg_rise_sigma, attempt 1
========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - threshold, ss_cold, 30 fixed-seed mismatch samples, reference, threshold generator,
       comparator and switch extracted from their layouts
   * - change
     - every hv PMOS on pbias in the threshold generator (XMP_REF1 to 4, XMP_SENSE,
       XMP_READY1 to 4) from w=1u l=5u to w=2u l=10u, the same W/L at four times the area,
       drawn in the same rows of shared-diffusion units with one more well tie (LU.a)
   * - area
     - 11606 um2 against 10827 um2
   * - pg_rise_sigma
     - 20.99 mV against 30.13 mV
   * - pg_rise_mismatch
     - 1.1537 to 1.2247 V against 1.2062 to 1.3122 V
   * - vrise_v, tt and ss_cold
     - 1.1526 and 1.1972 V against 1.2153 and 1.2620 V
   * - vfall_v, tt and ss_cold
     - 1.0271 and 1.0817 V against 1.0900 and 1.1466 V

By the kit's mismatch figures the largest share of the spread is the threshold generator's
four-unit PMOS mirror against the reference's, about 1.4 mV of offset, which moves the
mirrored current and with it the PTAT term by about 4.6 %. Four times the area halved that
share, and the spread fell to 21 mV. But a 2 by 10 um unit carries only 0.884 of a 1 by
5 um unit's current at tt and 0.873 at ss, 0 C, in this model, so the PTAT term fell and
both thresholds moved down by about 63 mV. At ff_hot, whose falling threshold was 1.038 V,
that would take pg_fall under 1.02 V. Not kept.
