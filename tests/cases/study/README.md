# Study test inputs

These files are written by hand for tests/study.test and tests/check_noise.py.
The gm/ID tables follow the format that `bin/kearc gmid` writes, so their
first line is the one its reader asks for. Their figures are made up to give
round answers and are not kit figures.

| File | Content |
|---|---|
| order1.tcl | a first-order 1 dB Chebyshev lowpass at 200 kHz, the one-pole case of the kT/C check |
| gmid/pfet_01v8_l150.tab | an input device table at tt, ss_rc_low_hot and a short ss_rc_high_cold |
| gmid/pfet_01v8_l500.tab | a tail device table at tt and ss_rc_low_hot |
| garbled/pfet_01v8_l150.tab | the input table without the generator's first line |
| trapezoid.dat | three points whose trapezoid integral is 8000 |
| garbled.dat | a point with a field that is no number |
| falling.dat | frequencies that fall at the third point |
| repeated.dat | a frequency given twice |
| single.dat | one point |
