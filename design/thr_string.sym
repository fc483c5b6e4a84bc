v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -10 60 770 {}
T {thr_string} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -50 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 7 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 7 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=zero dir=inout}
L 7 -80 50 -60 50 {}
T {zero} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=bot dir=inout}
L 7 -80 70 -60 70 {}
T {bot} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vth dir=inout}
L 7 -80 90 -60 90 {}
T {vth} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=sel0 dir=inout}
L 7 -80 110 -60 110 {}
T {sel0} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=sel1 dir=inout}
L 7 -80 130 -60 130 {}
T {sel1} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=sel2 dir=inout}
L 7 -80 150 -60 150 {}
T {sel2} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=sel3 dir=inout}
L 7 -80 170 -60 170 {}
T {sel3} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=sel4 dir=inout}
L 7 -80 190 -60 190 {}
T {sel4} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=sel5 dir=inout}
L 7 -80 210 -60 210 {}
T {sel5} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=sel6 dir=inout}
L 7 -80 230 -60 230 {}
T {sel6} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=sel7 dir=inout}
L 7 -80 250 -60 250 {}
T {sel7} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=sel8 dir=inout}
L 7 -80 270 -60 270 {}
T {sel8} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=sel9 dir=inout}
L 7 -80 290 -60 290 {}
T {sel9} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=sel10 dir=inout}
L 7 -80 310 -60 310 {}
T {sel10} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=sel11 dir=inout}
L 7 -80 330 -60 330 {}
T {sel11} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=sel12 dir=inout}
L 7 -80 350 -60 350 {}
T {sel12} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=sel13 dir=inout}
L 7 -80 370 -60 370 {}
T {sel13} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=sel14 dir=inout}
L 7 -80 390 -60 390 {}
T {sel14} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=sel15 dir=inout}
L 7 -80 410 -60 410 {}
T {sel15} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=seln0 dir=inout}
L 7 -80 430 -60 430 {}
T {seln0} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=seln1 dir=inout}
L 7 -80 450 -60 450 {}
T {seln1} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=seln2 dir=inout}
L 7 -80 470 -60 470 {}
T {seln2} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=seln3 dir=inout}
L 7 -80 490 -60 490 {}
T {seln3} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=seln4 dir=inout}
L 7 -80 510 -60 510 {}
T {seln4} -55 504 0 0 0.15 0.15 {}
B 5 -82.5 527.5 -77.5 532.5 {name=seln5 dir=inout}
L 7 -80 530 -60 530 {}
T {seln5} -55 524 0 0 0.15 0.15 {}
B 5 -82.5 547.5 -77.5 552.5 {name=seln6 dir=inout}
L 7 -80 550 -60 550 {}
T {seln6} -55 544 0 0 0.15 0.15 {}
B 5 -82.5 567.5 -77.5 572.5 {name=seln7 dir=inout}
L 7 -80 570 -60 570 {}
T {seln7} -55 564 0 0 0.15 0.15 {}
B 5 -82.5 587.5 -77.5 592.5 {name=seln8 dir=inout}
L 7 -80 590 -60 590 {}
T {seln8} -55 584 0 0 0.15 0.15 {}
B 5 -82.5 607.5 -77.5 612.5 {name=seln9 dir=inout}
L 7 -80 610 -60 610 {}
T {seln9} -55 604 0 0 0.15 0.15 {}
B 5 -82.5 627.5 -77.5 632.5 {name=seln10 dir=inout}
L 7 -80 630 -60 630 {}
T {seln10} -55 624 0 0 0.15 0.15 {}
B 5 -82.5 647.5 -77.5 652.5 {name=seln11 dir=inout}
L 7 -80 650 -60 650 {}
T {seln11} -55 644 0 0 0.15 0.15 {}
B 5 -82.5 667.5 -77.5 672.5 {name=seln12 dir=inout}
L 7 -80 670 -60 670 {}
T {seln12} -55 664 0 0 0.15 0.15 {}
B 5 -82.5 687.5 -77.5 692.5 {name=seln13 dir=inout}
L 7 -80 690 -60 690 {}
T {seln13} -55 684 0 0 0.15 0.15 {}
B 5 -82.5 707.5 -77.5 712.5 {name=seln14 dir=inout}
L 7 -80 710 -60 710 {}
T {seln14} -55 704 0 0 0.15 0.15 {}
B 5 -82.5 727.5 -77.5 732.5 {name=seln15 dir=inout}
L 7 -80 730 -60 730 {}
T {seln15} -55 724 0 0 0.15 0.15 {}
B 5 -82.5 747.5 -77.5 752.5 {name=hold dir=inout}
L 7 -80 750 -60 750 {}
T {hold} -55 744 0 0 0.15 0.15 {}
