magic
tech sky130A
magscale 1 2
timestamp 1797891357
<< checkpaint >>
rect -1260 -1260 2308 2308
<< metal3 >>
rect 0 0 1048 1048
<< mimcap >>
rect 84 824 964 964
rect 84 224 224 824
rect 824 224 964 824
rect 84 84 964 224
<< mimcapcontact >>
rect 224 224 824 824
<< metal4 >>
rect 223 824 825 825
rect 223 224 224 824
rect 824 224 825 824
rect 223 223 825 224
<< labels >>
rlabel metal4 223 223 825 825 0 TOP
port 1 nsew
rlabel metal3 0 0 1048 1048 0 BOT
port 2 nsew
<< end >>
