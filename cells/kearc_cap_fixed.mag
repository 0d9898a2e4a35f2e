magic
tech sky130A
magscale 1 2
timestamp 1797877650
<< checkpaint >>
rect 836 3603 4356 4356
rect 683 3356 4356 3603
rect -1260 -1260 4356 3356
rect 683 -1507 4356 -1260
rect 836 -2260 4356 -1507
<< metal3 >>
rect 0 0 2096 2096
<< mimcap >>
rect 153 1903 1943 1943
rect 153 193 193 1903
rect 1903 193 1943 1903
rect 153 153 1943 193
<< mimcapcontact >>
rect 193 193 1903 1903
<< metal4 >>
rect 192 1903 1904 1904
rect 192 193 193 1903
rect 1903 193 1904 1903
rect 192 192 1904 193
<< labels >>
rlabel metal4 192 192 1904 1904 0 TOP
port 1 nsew
rlabel metal3 0 0 2096 2096 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2096 2096
<< end >>
