# One tap spacing over 12 % in 300 mismatch samples at ss

What failed: `make spacing-tail` on 746a22d, the extracted line at 600 MHz with 300 fixed-seed mismatch samples at each slow corner, gave a worst adjacent spacing error of 12.05 % of T/8 at ss (sample 212) against the 12 % of `tap_spacing`. The other 299 samples at ss and all 300 at ss_cold hold (worst 11.93 %). The row itself takes 30 samples, all of which hold in CI.

Cause: random mismatch of the cells and tap buffers. The worst spacing of a sample has a mean of 5.68 % and a sigma of 1.69 % at ss, so 12 % lies about 3.7 sigma of that spread above its mean, and 300 samples reach it about once.

Fix: none yet. Wider starving and switch devices in the cells and tap buffers would cut the sigma at the cost of load, power and line gain; it is listed in `signoff/pending` as `spacing_tail`.
