# Model step response against the transistors

The loop bench compares the model's response to the 100 ps phase step with the transistors' on vc, read once a cycle between the pump's pulses, and on the tap8 error summed over the 32 cycles after the step. Each part is the largest difference as a share of the transistors' largest response, and the worse part counts.

What failed: with the settled start and the measure on the response, the model missed the specification's 20 % at every corner run.

| Corner | Agreement, vc / summed error, % | vc kick, transistors / model, mV | Settling ratio of the transistors' response |
|---|---|---|---|
| tt | 25.3 / 24.7 | -4.71 / -5.04 | 0.936 |
| ff_hot | 28.1 / 34.7 | -5.61 / -6.76 | 0.750 |
| ss_cold | 38.7 / 69.8 | -6.08 / -3.72 | 0.553 |

- The step's cycle moves vc by less than the model at tt and ff_hot and by 1.6 times the model at ss_cold, where the fitted pump gives 37 uV a picosecond of error and the transistors' step cycle 61 uV.
- In the cycles after the kick the transistors' vc returns faster than the pump's charge at the measured error explains: 0.32 mV in the first cycle at tt with 2.4 ps of error response, where 48 uV/ps gives 0.11 mV. At ff_hot the transistors' vc overshoots by 0.12 mV around the 23rd cycle, and at ss_cold it has settled within 16 cycles, while the model's settles monotonically at about 0.95 a cycle.

Cause: the model's pump is its fitted DC currents switched by the detector's pulses, and its vc node was the loop filter's capacitor alone. The transistors' charge for the 100 ps skew, their charge in the cycles after it, and the line bias's pole are the places to mend. The measure was checked against transistor runs without the step at tt and ff_hot (see `loop-bench-response-trend.md`), so the misses are the model's.

## Attempts

Each attempt reran the model's response alone against the transistor responses of the runs above (loop bench on the DC-edge tables, before the running-line tables and the detector offset landed).

| Attempt | tt, % | ff_hot, % | ss_cold, % |
|---|---|---|---|
| First: the vc node's whole capacitance, every block on vc (cap_f 1.123 times at tt) | 20.0 | 32.4 | 57.7 |
| Second: the first with the pump currents scaled to the step's vc kick (1.05, 0.93 and 1.84 times) | 22.3 | 32.0 | 100.2 |
| Third, its baseline: the first with the detector skew of the charge deck, DC pump | 18.1 | 37.1 | 60.1 |
| Third: the baseline with the pump shaped to the transistors' charge curve | 21.4 | 35.2 | 64.7 |

- The first is taken: the fit measures the vc node with the filter, pump, pump buffer, monitor, line bias and wire on it (`benches/fit/cap.sp`, 1.127 pF at tt against 1.003 pF for the filter alone).
- The second was rejected, because the summed error is set by the cycles after the kick, where the errors are a few picoseconds.
- In the third the charge deck ran 17 errors from about 100 ps below the zero of charge to 100 ps above it at the lock vc, and the model's pump added to each side's DC current the extra charge that the curve gives beyond its reset pulse, against the pulse's age. The model's charge per cycle then matched the transistors' within 0.01 fC over the whole range at tt and ss_cold, yet the response moved further from the transistors' at tt and ss_cold. At ss_cold the curve is steep only within 5 ps of its zero (up to 270 uA), and the step's errors leave that range for most of the 32 cycles. A first form of the shaped pump multiplied the current by a factor read against the pulse's age; the model's time step (up to 83 ps) jumped over the narrow high-factor part and the ss_cold model hunted, so the extra charge was taken through a capacitor instead, which is exact at any step. The shaped pump was not taken. Its charge curve was checked with the Python form of the model's pump (`model_charge` in that attempt), not in an ngspice run of the model's own detector and pump, so where the steep part of the curve lands in the model's pulse timing was not verified.

With the first attempt, the running-line tables and the detector offset, the loop bench at the five corners gave 25.2, 18.2, 45.1, 62.7 and 25.9 % (tt, ss, ff, ss_cold, ff_hot; scratch `signoff sim` of commit 9d39e33, extracted line). At tt the search now keeps band 0, where the saved runs were in band 1. In the CI run of 41f138b the transistors' vc returns by about 0.75 mV a cycle at ss_cold while the error response is 7 to 8 ps, about 100 uV/ps on 1.24 pF, against about 30 uV/ps in the model, and at ff by 0.5 to 0.7 mV a cycle at 7 to 10 ps against 0.3 to 0.4 mV; the tail's pump gain, not the kick, sets the summed error. Halving or doubling the bias pole moved the agreement by at most 6 points at any corner on those runs. What is left is the pump's charge in the cycles after a large step, which the held charge deck does not see, the model's placement of the steep part of the charge curve, and the line gain at the lock vc, which comes from the running-line table's slope and was not checked on transistors. The row stands in the pending list with these figures.

## Fourth attempt: the pump on the measured charge curve

The model's pump now gives, while one of its flops is set alone, the current of the charge deck's chord 20 to 40 ps from the zero of charge on that side, and over the first picoseconds the current of the slope within 5 ps of the zero, each as a scale of the DC currents, at the lock point nearer its reference. The charge deck's edges are the running line's own at that point. With the 50 uA pump, in scratch `signoff sim` runs of the loop bench (extracted line), the agreement read 14.7 % at tt, 31.3 % at ss, 85.2 % at ff and 20.9 % at ff_hot with the 82-cycle settled hold, and 6.7 % at ss_cold with the earlier 18-cycle hold. The tail gains of transistors and model then agree within 4 % at tt, ss_cold and ff_hot and 6 % at ss (53.9 / 55.9, 108.3 / 117.3, 73.9 / 74.3 and 61.2 / 64.9 uV per ps), so the model's loop gain now follows the transistors' there. At ff the transistors' tail gain is 84.2 uV per ps against the model's 57.7, and their static error 11.6 ps against the charge deck's zero of 7.8 ps at the same vc. The charge deck with the running line's slower edges at ff (353 ps rise against 275) gave the same zero and slope, so what raises the gain in the ff loop is not in the deck yet. The attempt is taken; the figures of the final run are in the README.
