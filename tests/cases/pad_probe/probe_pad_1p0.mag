magic
tech sky130A
magscale 1 2
timestamp 1797891357
<< checkpaint >>
rect -1260 -1260 2308 2308
<< metal3 >>
rect 0 0 1048 1048
<< mimcap >>
rect 84 624 964 964
rect 84 424 424 624
rect 624 424 964 624
rect 84 84 964 424
<< mimcapcontact >>
rect 424 424 624 624
<< metal4 >>
rect 423 624 625 625
rect 423 424 424 624
rect 624 424 625 624
rect 423 423 625 424
<< labels >>
rlabel metal4 423 423 625 625 0 TOP
port 1 nsew
rlabel metal3 0 0 1048 1048 0 BOT
port 2 nsew
<< end >>
