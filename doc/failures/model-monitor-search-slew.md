# Model monitor flags switched at once at search slew

Cause: The model's comparators switched 1 ps after vc crossed a trip, and the trips come from a ramp of 65 mV/us. The monitor's comparators run on about 1 uA, so when vc moves at a few mV/ns, as it does in a search, every flag switches well after vc passes its trip. At 4 mV/ns at tt the delays are 15 to 30 ns, one to two control cycles at 600 MHz:

| Flag edge | low | low release | high | high release | inner low | inner low release | inner high | inner high release |
|---|---|---|---|---|---|---|---|---|
| Delay at 4 mV/ns, ns | 27.1 | 24.5 | 30.0 | 30.4 | 22.3 | 15.0 | 26.9 | 16.2 |

Fix: The monitor deck runs vc from 0.3 to 1.65 V and back at 4 mV/ns after its slow ramp, and the fit takes each delay from vc passing the slow-ramp trip to the flag switching. In the model each trip's bridge carries that delay on the edge that moves its flag and the gate delay on its other edge, so that set and clear never overlap. The slow-ramp trips stay as they were. At 8 mV/ns the delays were 15.0 to 28.2 ns, within 4.2 ns of those at 4 mV/ns, so one delay serves both.

Figures come from the monitor deck of the fit at tt and a scratch copy of it at 8 mV/ns, on the schematic.
