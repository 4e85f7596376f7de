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
     - 2.987
     - 2.936
     - 2.1930
     - 2.2295
     - 2.3617
     - 0.0365
     - 0.1687
     - -78%
   * - slow
     - 2.547
     - 2.505
     - 2.418
     - 2.2920
     - 2.3300
     - 2.4828
     - 0.0380
     - 0.1908
     - -80%
   * - slow_cold
     - 3.015
     - 2.965
     - 2.864
     - 2.2660
     - 2.3042
     - 2.4741
     - 0.0382
     - 0.2082
     - -82%
   * - fast
     - 3.088
     - 3.037
     - 2.898
     - 2.0793
     - 2.1142
     - 2.3132
     - 0.0349
     - 0.2338
     - -85%
   * - fast_cold
     - 3.601
     - 3.542
     - 3.480
     - 2.0859
     - 2.1210
     - 2.2655
     - 0.0351
     - 0.1797
     - -80%
