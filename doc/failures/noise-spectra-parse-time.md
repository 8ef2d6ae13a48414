# Device noise table took minutes to split

Cause: The noise budget reads the device spectra of each `.noise` run (written with one summary point a frequency, so that every device and generator has its own column) and finds each device's generators by name. The first split compared every column with every other through a regular expression. The line bias deck loads the bias with the whole idle line, so its table holds 6045 columns, and the split ran for over five minutes without ending.

Fix: A generator column is found from its device's column name by a set lookup, which splits the same table in 0.01 s.

Figures come from a scratch run of the budget at tt on the extracted line.
