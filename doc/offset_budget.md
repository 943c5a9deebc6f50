<!-- ------------------------------------------------------------------------
     offset_budget.md   output offset by block at typical
     ------------------------------------------------------------------------
     Run B1, written by the former mk/offset_budget.py of commit 9fe4aa7.
     The next `make offset-budget` replaces it. -->

# demkap offset budget

## 1 Design

demkap's untrimmed differential output offset comes from the mismatch of its devices, which this budget splits by block. Each entry runs the offset bench with the kit's mismatch draw left on in one netlist file and removed, with mm_ok=0, from every kit device elsewhere. Entry all keeps every draw, as the sign-off row does, and entry none removes every draw, which leaves the systematic offset.

## 2 Results

The figures come from run B1, `make offset-budget`, on the schematic at the typical corner over 30 mismatch seeds, the seeds of the specification's offset row. The project files are those of commit 9fe4aa7. The script of that time computed each sigma, mean and spread below from the seed logs, and checked the ranges and sigmas against the summary that signoff printed. The present `make offset-budget` computes no figure and records signoff's own table of each entry, and replaces this document when it next runs. The table gives, for each entry, the sigma and the mean of the offset at k = 50, its share of the variance of entry all, and the least and greatest offset at k = 100 with the seeds that ran beyond 0.5 V or printed no figure. A seed without a figure counts in no sigma, mean or spread.

| entry | mismatch on in | sigma k = 50 (mV) | share of the variance | mean k = 50 (mV) | seeds without a k = 50 figure | least to greatest k = 100 (mV) | seeds railed or without a k = 100 figure |
|---|---|---|---|---|---|---|---|
| all | every block | 10.88 | 100% | 2.33 | none | −37.01 to 33.79 | 0 |
| transconductor | weak-inversion multi-tanh doublets into shared loads | 1.76 | 3% | 1.68 | none | 0.57 to 9.32 | 0 |
| cmfb | differential-difference pair common-mode feedback | 0.00 | 0% | 1.87 | none | 3.70 to 3.71 | 0 |
| ota_wide | degenerated weak-inversion pair with split tails | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| ota | weak-inversion pair with a fast mirror load | 6.70 | 38% | 0.72 | none | −26.18 to 29.27 | 0 |
| ota_dual | sliced weak-inversion pair with two opposite outputs | 4.17 | 15% | −0.14 | none | −10.58 to 16.17 | 0 |
| cccii | class-AB translinear current-controlled conveyor | 7.30 | 45% | 3.05 | none | −28.48 to 33.45 | 0 |
| cl | C_L, 10 pF of cap_cmim in sixteen units | 0.00 | 0% | 1.87 | none | 3.70 to 3.71 | 0 |
| damper | series rppd and cap_cmim across the filter outputs | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| bias | PTAT mirror tree, select branches and vref | 0.05 | 0% | 1.88 | none | 3.52 to 3.97 | 0 |
| level_shifter | select bit from vddc to vdd, low without vddc | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| analog_ready | supply and bias monitor for the core | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| multiplier | floating capacitance multiplier, C_eq = a_X alpha beta C_L | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| benches | devices of the benches, here the feedback-stage load | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |
| none | no block, the systematic offset | 0.00 | 0% | 1.87 | none | 3.70 to 3.70 | 0 |

The block sigmas at k = 50 add in quadrature to 10.89 mV, against 10.88 mV for entry all. The two agree only as far as the blocks act independently and linearly, and each sigma from 30 seeds carries a relative standard error of about 13%.

Seed by seed, the block offsets less the systematic one sum to a figure whose correlation with entry all's is 0.43. An entry's seeds therefore do not repeat entry all's draws, and entries compare only by their statistics.

Entry none runs the kit's mismatch models with every draw removed and gives 1.87 mV at k = 50 and 3.70 mV at k = 100. The plain typical models, without samples, give 1.88 mV and 3.73 mV.
