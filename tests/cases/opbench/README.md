# Op-amp bench test inputs

The .out files are ngspice outputs of the benches, each named in its first
line. The spectrum files are written by hand for the spectrum readers of
tests/opbench.test, in the two columns that ngspice's wrdata writes.

| File | Content |
|---|---|
| spectrum_good.dat | three points from 1 kHz to 10 MHz |
| spectrum_garbled.dat | a density that is no number |
| spectrum_columns.dat | a line of three columns |
| spectrum_single.dat | one point |
| spectrum_empty.dat | no point |
| spectrum_falling.dat | frequencies that fall at the third point |
| spectrum_repeated.dat | a frequency given twice |
| spectrum_zero.dat | a density of zero |
| spectrum_negative.dat | a negative density |
| spectrum_late.dat | a first frequency 2 ppm above 1 kHz |
| spectrum_early.dat | a last frequency 2 ppm below 10 MHz |
| spectrum_inside.dat | both ends 0.5 ppm off, inside the band check's tolerance |
