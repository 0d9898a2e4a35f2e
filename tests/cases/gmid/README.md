# gm/ID test tables

These tables are written by hand for tests/gmid.test in the format that
`bin/kearc gmid` writes, so their first line is the one its reader asks for.
Their figures are made up to give round answers and are not kit figures.

| File | Content |
|---|---|
| pfet_01v8_l150.tab | a saturation table at tt and ss_rc_high_cold, and two folded corners, fold_up (gm_id rises, then falls) and fold_down (gm_id falls, then rises) |
| nfet_03v3_nvt_l900_triode.tab | a triode table at tt with two drain levels and at ff_rc_low_hot with one |
| old/nfet_03v3_nvt_l900_triode.tab | a triode table in the columns of before vdsat |
| short/pfet_01v8_l150.tab | a row with one field missing |
| text/pfet_01v8_l150.tab | a row with nan in place of gm_id |
| header/pfet_01v8_l150.tab | a column line that lacks vdsat |
