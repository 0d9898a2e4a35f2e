magic
tech sky130A
magscale 1 2
timestamp 1797891357
<< checkpaint >>
rect -1260 -1260 2308 2308
<< metal3 >>
rect 0 0 1048 1048
<< mimcap >>
rect 84 724 964 964
rect 84 324 324 724
rect 724 324 964 724
rect 84 84 964 324
<< mimcapcontact >>
rect 324 324 724 724
<< metal4 >>
rect 323 724 725 725
rect 323 324 324 724
rect 724 324 725 724
rect 323 323 725 324
<< labels >>
rlabel metal4 323 323 725 725 0 TOP
port 1 nsew
rlabel metal3 0 0 1048 1048 0 BOT
port 2 nsew
<< end >>
