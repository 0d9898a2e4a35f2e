# Last biquad bench test outputs

These files hold ngspice's standard output followed by its error output, as
`kearc::run::decks` returns them, for tests/bq2bench.test. good.out and
no_crossing.out are real runs of benches/bq2_section.spice, the others are
good.out with one line changed by hand.

| File | Content |
|---|---|
| good.out | lpf5's last biquad at tt with legs at both ends, every figure and the done marker |
| garbled.out | f0_hz printed as 4.78322.3e+06 |
| missing_figure.out | the gain_dc line left out |
| error_line.out | an ngspice error line before the done marker, every figure still there |
| no_marker.out | the done marker left out, every figure still there |
| no_crossing.out | an RLC lowpass of 5 MHz swept only up to 2 MHz, so the -90 degree crossing is missing and the deck quits with 1 |
