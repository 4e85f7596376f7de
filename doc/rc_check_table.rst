.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, capacitance only
     - Margin, capacitance only with the estimate's R
     - Margin, resistance extraction
     - Tank loss (mS), capacitance only
     - Tank loss (mS), capacitance only with the estimate's R
     - Tank loss (mS), resistance extraction
     - Added by the estimate (0.0608 ohm a side) (mS)
     - Added by the extraction (mS)
     - Difference
   * - tt
     - 3.037
     - 2.988
     - 3.125
     - 2.1925
     - 2.2290
     - 2.2184
     - 0.0365
     - 0.0259
     - +41%
   * - slow
     - 2.547
     - 2.505
     - 2.562
     - 2.2917
     - 2.3297
     - 2.3434
     - 0.0381
     - 0.0517
     - -26%
   * - slow_cold
     - 3.015
     - 2.965
     - 3.037
     - 2.2658
     - 2.3040
     - 2.3333
     - 0.0382
     - 0.0676
     - -43%
   * - fast
     - 3.089
     - 3.038
     - 3.118
     - 2.0789
     - 2.1138
     - 2.1506
     - 0.0349
     - 0.0717
     - -51%
   * - fast_cold
     - 3.602
     - 3.542
     - 3.722
     - 2.0854
     - 2.1206
     - 2.1179
     - 0.0351
     - 0.0325
     - +8%
