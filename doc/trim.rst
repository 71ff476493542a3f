Trim search on both views
=========================

Written by scripts/trim_report.py from ``make trim`` on commit d99cf97; do not edit by hand.

At each corner the trim bench searches at 27 C and 1.8 V on transistors at codes 4, 8 and 12 and on the real-number model at all sixteen codes, with the model's duty-cycle errors and dac weights probed in the same search deck, and records the chosen code at the corner's own temperature and supply. The transistor figures at the three codes are the search's beat readings, wanted tone over the LO tone's DC vector; the model's are its own LO rejection. Each corner runs three mismatch samples, the seeds of the sign-off, and the plot shows the first of each. The extracted core is used.

.. list-table::
   :header-rows: 1

   * - Run
     - Chosen code, I and Q
     - Model optimum, I and Q
     - code_step
     - LO rejection after trim, 500 MHz and 1 GHz
   * - ff_hot_sample_1
     - 9, 9
     - 8, 9
     - 1
     - 47.9 dB, 48.4 dB
   * - ff_hot_sample_2
     - 9, 8
     - 8, 8
     - 1
     - 40.0 dB, 37.4 dB
   * - ff_hot_sample_3
     - 8, 8
     - 8, 8
     - 0
     - 59.5 dB, 47.6 dB
   * - ss_cold_sample_1
     - 9, 9
     - 8, 8
     - 1
     - 46.0 dB, 47.8 dB
   * - ss_cold_sample_2
     - 9, 8
     - 8, 8
     - 1
     - 38.6 dB, 35.6 dB
   * - ss_cold_sample_3
     - 8, 7
     - 8, 7
     - 0
     - 48.6 dB, 50.3 dB
   * - tt_sample_1
     - 9, 9
     - 8, 9
     - 1
     - 46.3 dB, 48.3 dB
   * - tt_sample_2
     - 9, 8
     - 8, 8
     - 1
     - 39.5 dB, 36.6 dB
   * - tt_sample_3
     - 8, 7
     - 8, 7
     - 0
     - 48.8 dB, 51.8 dB

.. image:: trim_lor.png
