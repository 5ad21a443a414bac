magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 200 240
<< scnmos >>
rect 80 40 110 170
<< ndiff >>
rect 28 40 80 170
rect 110 40 162 170
<< poly >>
rect 80 170 110 200
rect 80 10 110 40
<< metal1 >>
rect 0 400 4000 428
<< labels >>
flabel metal1 s 0 400 28 428 0 FreeSans 200 0 0 0 P
port 1 nsew signal bidirectional
flabel pwell s 0 0 34 34 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel metal1 s 3972 400 4000 428 0 FreeSans 200 0 0 0 P
port 1 nsew signal bidirectional
flabel pwell s 180 0 180 0 0 FreeSans 200 0 0 0 VNB
<< end >>
