magic
tech sky130A
magscale 1 2
timestamp 1797876681
<< checkpaint >>
rect -1260 -1241 1638 3463
<< psubdiff >>
rect 27 2163 51 2197
rect 327 2163 351 2197
rect 27 25 51 59
rect 327 25 351 59
<< psubdiffcont >>
rect 51 2163 327 2197
rect 51 25 327 59
<< xpolycontact >>
rect 48 1635 330 2067
rect 48 155 330 587
<< xpolyres >>
rect 48 587 330 1635
<< locali >>
rect 27 2163 51 2197
rect 327 2163 351 2197
rect 27 25 51 59
rect 327 25 351 59
<< viali >>
rect 51 2163 327 2197
rect 64 1652 314 2049
rect 64 173 314 570
rect 51 25 327 59
<< metal1 >>
rect 0 2197 378 2203
rect 0 2163 51 2197
rect 327 2163 378 2197
rect 0 2157 378 2163
rect 58 2049 320 2061
rect 58 1652 64 2049
rect 314 1652 320 2049
rect 58 1640 320 1652
rect 58 570 320 582
rect 58 173 64 570
rect 314 173 320 570
rect 58 161 320 173
rect 0 59 378 65
rect 0 25 51 59
rect 327 25 378 59
rect 0 19 378 25
<< labels >>
rlabel metal1 58 161 320 582 0 A
port 1 nsew
rlabel metal1 58 1640 320 2061 0 B
port 2 nsew
rlabel metal1 0 19 378 65 0 VSS
port 3 nsew ground default
rlabel metal1 0 2157 378 2203 0 VSS
port 3 nsew ground default
<< properties >>
string FIXED_BBOX 0 0 378 2222
<< end >>
