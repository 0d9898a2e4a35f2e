magic
tech sky130A
magscale 1 2
timestamp 1797877650
<< checkpaint >>
rect 1630 2624 5150 3308
rect 1546 2308 5150 2624
rect -1260 -1260 5150 2308
rect 1546 -1576 5150 -1260
rect 1630 -2260 5150 -1576
<< nwell >>
rect 0 0 450 1048
<< nmos >>
rect 768 520 798 604
rect 1034 404 1064 604
<< pmos >>
rect 298 520 328 604
<< ndiff >>
rect 710 592 768 604
rect 710 532 722 592
rect 756 532 768 592
rect 710 520 768 532
rect 798 592 856 604
rect 798 532 810 592
rect 844 532 856 592
rect 798 520 856 532
rect 976 592 1034 604
rect 976 416 988 592
rect 1022 416 1034 592
rect 976 404 1034 416
rect 1064 592 1122 604
rect 1064 416 1076 592
rect 1110 416 1122 592
rect 1064 404 1122 416
<< pdiff >>
rect 240 592 298 604
rect 240 532 252 592
rect 286 532 298 592
rect 240 520 298 532
rect 328 592 386 604
rect 328 532 340 592
rect 374 532 386 592
rect 328 520 386 532
<< ndiffc >>
rect 722 532 756 592
rect 810 532 844 592
rect 988 416 1022 592
rect 1076 416 1110 592
<< pdiffc >>
rect 252 532 286 592
rect 340 532 374 592
<< psubdiff >>
rect 529 988 611 1012
rect 529 60 553 988
rect 587 60 611 988
rect 529 36 611 60
<< nsubdiff >>
rect 59 988 141 1012
rect 59 60 83 988
rect 117 60 141 988
rect 59 36 141 60
<< psubdiffcont >>
rect 553 60 587 988
<< nsubdiffcont >>
rect 83 60 117 988
<< poly >>
rect 280 685 346 701
rect 280 651 296 685
rect 330 651 346 685
rect 280 635 346 651
rect 298 604 328 635
rect 298 494 328 520
rect 750 676 816 692
rect 750 642 766 676
rect 800 642 816 676
rect 750 626 816 642
rect 1016 676 1082 692
rect 1016 642 1032 676
rect 1066 642 1082 676
rect 1016 626 1082 642
rect 768 604 798 626
rect 1034 604 1064 626
rect 768 494 798 520
rect 1034 378 1064 404
<< polycont >>
rect 296 651 330 685
rect 766 642 800 676
rect 1032 642 1066 676
<< locali >>
rect 83 988 117 1008
rect 553 988 587 1008
rect 280 651 296 685
rect 330 651 346 685
rect 252 592 286 608
rect 252 516 286 532
rect 340 592 374 608
rect 340 516 374 532
rect 83 40 117 60
rect 750 642 766 676
rect 800 642 816 676
rect 1016 642 1032 676
rect 1066 642 1082 676
rect 722 592 756 608
rect 722 516 756 532
rect 810 592 844 608
rect 810 516 844 532
rect 988 592 1022 608
rect 988 400 1022 416
rect 1076 592 1110 608
rect 1076 400 1110 416
rect 553 40 587 60
<< viali >>
rect 83 60 117 988
rect 296 651 330 685
rect 252 532 286 592
rect 340 532 374 592
rect 553 60 587 988
rect 766 642 800 676
rect 1032 642 1066 676
rect 722 532 756 592
rect 810 532 844 592
rect 988 416 1022 592
rect 1076 416 1110 592
<< metal1 >>
rect 71 988 129 1008
rect 71 60 83 988
rect 117 60 129 988
rect 541 988 599 1008
rect 263 694 363 700
rect 263 642 287 694
rect 339 642 363 694
rect 263 636 363 642
rect 246 592 292 604
rect 246 532 252 592
rect 286 532 292 592
rect 246 172 292 532
rect 334 592 380 604
rect 334 532 340 592
rect 374 532 380 592
rect 334 380 380 532
rect 325 374 389 380
rect 325 322 331 374
rect 383 322 389 374
rect 325 316 389 322
rect 237 166 301 172
rect 237 114 243 166
rect 295 114 301 166
rect 237 108 301 114
rect 71 40 129 60
rect 541 60 553 988
rect 587 60 599 988
rect 751 802 815 808
rect 751 750 757 802
rect 809 750 815 802
rect 751 744 815 750
rect 754 700 812 744
rect 733 676 833 700
rect 733 642 766 676
rect 800 642 833 676
rect 733 636 833 642
rect 999 694 1099 700
rect 999 642 1023 694
rect 1075 642 1099 694
rect 999 636 1099 642
rect 716 592 762 604
rect 716 532 722 592
rect 756 532 762 592
rect 716 172 762 532
rect 804 592 850 604
rect 804 532 810 592
rect 844 532 850 592
rect 804 380 850 532
rect 982 592 1028 604
rect 982 416 988 592
rect 1022 416 1028 592
rect 795 374 859 380
rect 795 322 801 374
rect 853 322 859 374
rect 795 316 859 322
rect 982 276 1028 416
rect 1070 592 1116 604
rect 1070 416 1076 592
rect 1110 416 1116 592
rect 1070 380 1116 416
rect 1061 374 1125 380
rect 1061 322 1067 374
rect 1119 322 1125 374
rect 1061 316 1125 322
rect 973 270 1037 276
rect 973 218 979 270
rect 1031 218 1037 270
rect 973 212 1037 218
rect 707 166 771 172
rect 707 114 713 166
rect 765 114 771 166
rect 707 108 771 114
rect 541 40 599 60
<< via1 >>
rect 287 685 339 694
rect 287 651 296 685
rect 296 651 330 685
rect 330 651 339 685
rect 287 642 339 651
rect 331 322 383 374
rect 243 114 295 166
rect 757 750 809 802
rect 1023 676 1075 694
rect 1023 642 1032 676
rect 1032 642 1066 676
rect 1066 642 1075 676
rect 801 322 853 374
rect 1067 322 1119 374
rect 979 218 1031 270
rect 713 114 765 166
<< metal2 >>
rect 0 802 823 812
rect 0 750 757 802
rect 809 750 823 802
rect 0 740 823 750
rect 0 694 1099 704
rect 0 642 287 694
rect 339 642 1023 694
rect 1075 642 1099 694
rect 0 632 1099 642
rect 325 376 1612 384
rect 325 374 1534 376
rect 325 322 331 374
rect 383 322 801 374
rect 853 322 1067 374
rect 1119 322 1534 374
rect 325 320 1534 322
rect 1590 320 1612 376
rect 325 312 1612 320
rect 973 272 1372 280
rect 973 270 1294 272
rect 973 218 979 270
rect 1031 218 1294 270
rect 973 216 1294 218
rect 1350 216 1372 272
rect 973 208 1372 216
rect 237 168 1812 176
rect 237 166 1734 168
rect 237 114 243 166
rect 295 114 713 166
rect 765 114 1734 166
rect 237 112 1734 114
rect 1790 112 1812 168
rect 237 104 1812 112
<< via2 >>
rect 1534 320 1590 376
rect 1294 216 1350 272
rect 1734 112 1790 168
<< metal3 >>
rect 1512 556 1612 574
rect 1272 272 1372 544
rect 1512 492 1530 556
rect 1594 492 1612 556
rect 1512 376 1612 492
rect 1512 320 1534 376
rect 1590 320 1612 376
rect 1512 298 1612 320
rect 1272 216 1294 272
rect 1350 216 1372 272
rect 1272 194 1372 216
rect 1712 168 2890 1048
rect 1712 112 1734 168
rect 1790 112 2890 168
rect 1712 0 2890 112
<< via3 >>
rect 1530 492 1594 556
<< mimcap >>
rect 1926 924 2806 964
rect 1926 124 1966 924
rect 2766 124 2806 924
rect 1926 84 2806 124
<< mimcapcontact >>
rect 1966 124 2766 924
<< metal4 >>
rect 1965 924 2767 925
rect 1965 564 1966 924
rect 1522 556 1966 564
rect 1522 492 1530 556
rect 1594 492 1966 556
rect 1522 484 1966 492
rect 1965 124 1966 484
rect 2766 124 2767 924
rect 1965 123 2767 124
<< labels >>
rlabel metal3 1512 298 1612 574 0 X
rlabel metal3 1272 194 1372 544 0 VG
port 1 nsew
rlabel metal3 1712 0 1882 1048 0 OUT
port 2 nsew
rlabel metal2 0 632 100 704 0 B
port 3 nsew
rlabel metal2 0 740 100 812 0 BN
port 4 nsew
rlabel metal1 71 848 129 1008 0 VDD
port 5 nsew
rlabel metal1 541 848 599 1008 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 2890 1048
<< end >>
