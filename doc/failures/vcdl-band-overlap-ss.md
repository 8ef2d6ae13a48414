# Band overlap vanished at ss

Cause: The first load segments gave band steps of about 1.36 while the band range ratio at ss was 1.35.

Fix: Segments sized on ss with steps of 1.25 to 1.4, shrinking in the upper bands. Worst overlap is 12.8 % at ss (line bench, schematic).

Figures come from the line bench at ss, before its band rows were taken over the monitor's window, on the schematic.
