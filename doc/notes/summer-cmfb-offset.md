# Summer common-mode offset

## 1. Failure

rx_summer was first drawn with the CMFB sizes of the TIA scaled by current, with loads W 6.4 um L 0.5 um. The whole-baseband transient after clamp release at ss_cold settled its outputs at vcm + 19 mV, outside the 10 mV target.

## 2. Fix

The loads and CMFB diodes took the same change as the TIA (L 0.3 um, the output drivers' current per square), and the CMFB tail was trimmed from 23 um to 21.7 um. The table below gives the output common mode from vcm printed by sum_loop.

| Corner | Loads changed, tail 23 um | Tail 21.7 um |
|---|---|---|
| tt | +13.0 mV | -0.1 mV |
| ss_cold | +13.4 mV | +2.6 mV |
| ss_hot | +15.7 mV | +0.8 mV |
| ff_hot | +12.3 mV | -2.6 mV |
| ff_cold | +9.9 mV | -1.1 mV |
