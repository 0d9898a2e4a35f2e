magic
tech sky130A
magscale 1 2
timestamp 1797891357
<< checkpaint >>
rect -1260 -1260 2308 2308
<< metal3 >>
rect 0 0 1048 1048
<< metal4 >>
rect 123 123 925 925
<< labels >>
rlabel metal4 123 123 925 925 0 TOP
port 1 nsew
rlabel metal3 0 0 1048 1048 0 BOT
port 2 nsew
<< end >>
