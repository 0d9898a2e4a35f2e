magic
tech sky130A
magscale 1 2
timestamp 1797877650
<< checkpaint >>
rect -212 2624 3308 3308
rect -296 2308 3308 2624
rect -1260 -1260 3308 2308
rect -296 -1576 3308 -1260
rect -212 -2260 3308 -1576
<< metal3 >>
rect 0 0 1048 1048
<< mimcap >>
rect 84 924 964 964
rect 84 124 124 924
rect 924 124 964 924
rect 84 84 964 124
<< mimcapcontact >>
rect 124 124 924 924
<< metal4 >>
rect 123 924 925 925
rect 123 124 124 924
rect 924 124 925 924
rect 123 123 925 124
<< labels >>
rlabel metal4 123 123 925 925 0 TOP
port 1 nsew
rlabel metal3 0 0 1048 1048 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 1048 1048
<< end >>
