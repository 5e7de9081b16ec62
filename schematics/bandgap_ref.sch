v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -780 -1000 0 0 0.5 0.5 {}
T {Bias generation} -340 -1000 0 0 0.5 0.5 {}
T {Cascoded PMOS mirror} 340 -1000 0 0 0.5 0.5 {}
T {Op-amp} 1440 -1000 0 0 0.5 0.5 {}
T {Start-up} 2480 -1000 0 0 0.5 0.5 {}
T {Bandgap core} 340 -540 0 0 0.5 0.5 {}
T {Output ladder} 1780 -540 0 0 0.5 0.5 {}
T {Every npn is netlisted with selft=0 (Nx="1 selft=0") because the kit's self-heating
node makes ngspice abort with NaN in this loop. At about 1 uW per unit the
temperature rise is only a few mK.} 380 -70 0 0 0.3 0.3 {}
N -300 -880 180 -880 {lab=VDD}
N -300 -480 180 -480 {lab=VSS}
N -240 -830 -240 -880 {lab=VDD}
N -240 -800 -220 -800 {lab=VDD}
N -220 -800 -220 -880 {lab=VDD}
N -280 -800 -300 -800 {lab=pgate}
N -240 -770 -240 -640 {lab=nbias}
N -240 -640 -240 -590 {lab=nbias}
N -280 -560 -300 -560 {lab=nbias}
N -300 -560 -300 -640 {lab=nbias}
N -300 -640 -240 -640 {lab=nbias}
N -240 -530 -240 -480 {lab=VSS}
N -240 -560 -220 -560 {lab=VSS}
N -220 -560 -220 -480 {lab=VSS}
N -40 -830 -40 -880 {lab=VDD}
N -40 -800 -20 -800 {lab=VDD}
N -20 -800 -20 -880 {lab=VDD}
N -80 -800 -100 -800 {lab=pcas}
N -100 -800 -100 -720 {lab=pcas}
N -100 -720 -40 -720 {lab=pcas}
N -40 -770 -40 -720 {lab=pcas}
N -40 -720 -40 -590 {lab=pcas}
N -80 -560 -100 -560 {lab=nbias}
N -40 -530 -40 -480 {lab=VSS}
N -40 -560 -20 -560 {lab=VSS}
N -20 -560 -20 -480 {lab=VSS}
N 160 -830 160 -880 {lab=VDD}
N 160 -800 180 -800 {lab=VDD}
N 180 -800 180 -880 {lab=VDD}
N 120 -800 100 -800 {lab=pbias}
N 100 -800 100 -720 {lab=pbias}
N 100 -720 160 -720 {lab=pbias}
N 160 -770 160 -720 {lab=pbias}
N 160 -720 160 -590 {lab=pbias}
N 120 -560 100 -560 {lab=nbias}
N 160 -530 160 -480 {lab=VSS}
N 160 -560 180 -560 {lab=VSS}
N 180 -560 180 -480 {lab=VSS}
N 340 -880 1240 -880 {lab=VDD}
N 380 -830 380 -880 {lab=VDD}
N 540 -830 540 -880 {lab=VDD}
N 380 -800 360 -800 {lab=VDD}
N 360 -800 360 -880 {lab=VDD}
N 380 -680 360 -680 {lab=VDD}
N 360 -680 360 -800 {lab=VDD}
N 540 -800 560 -800 {lab=VDD}
N 560 -800 560 -880 {lab=VDD}
N 540 -680 560 -680 {lab=VDD}
N 560 -680 560 -800 {lab=VDD}
N 420 -800 460 -800 {lab=pgate}
N 460 -800 500 -800 {lab=pgate}
N 420 -680 460 -680 {lab=pcas}
N 460 -680 500 -680 {lab=pcas}
N 380 -770 380 -740 {lab=sa}
N 380 -740 380 -710 {lab=sa}
N 540 -770 540 -740 {lab=sb}
N 540 -740 540 -710 {lab=sb}
N 380 -650 380 -620 {lab=a}
N 540 -650 540 -620 {lab=b}
N 720 -830 720 -880 {lab=VDD}
N 880 -830 880 -880 {lab=VDD}
N 720 -800 700 -800 {lab=VDD}
N 700 -800 700 -880 {lab=VDD}
N 720 -680 700 -680 {lab=VDD}
N 700 -680 700 -800 {lab=VDD}
N 880 -800 900 -800 {lab=VDD}
N 900 -800 900 -880 {lab=VDD}
N 880 -680 900 -680 {lab=VDD}
N 900 -680 900 -800 {lab=VDD}
N 760 -800 800 -800 {lab=pgate}
N 800 -800 840 -800 {lab=pgate}
N 760 -680 800 -680 {lab=pcas}
N 800 -680 840 -680 {lab=pcas}
N 720 -770 720 -740 {lab=sr}
N 720 -740 720 -710 {lab=sr}
N 880 -770 880 -740 {lab=si1}
N 880 -740 880 -710 {lab=si1}
N 720 -650 720 -620 {lab=r2top}
N 880 -650 880 -620 {lab=IZTC}
N 880 -620 970 -620 {lab=IZTC}
N 970 -620 1060 -620 {lab=IZTC}
N 1060 -830 1060 -880 {lab=VDD}
N 1220 -830 1220 -880 {lab=VDD}
N 1060 -800 1040 -800 {lab=VDD}
N 1040 -800 1040 -880 {lab=VDD}
N 1060 -680 1040 -680 {lab=VDD}
N 1040 -680 1040 -800 {lab=VDD}
N 1220 -800 1240 -800 {lab=VDD}
N 1240 -800 1240 -880 {lab=VDD}
N 1220 -680 1240 -680 {lab=VDD}
N 1240 -680 1240 -800 {lab=VDD}
N 1100 -800 1140 -800 {lab=pgate}
N 1140 -800 1180 -800 {lab=pgate}
N 1100 -680 1140 -680 {lab=pcas}
N 1140 -680 1180 -680 {lab=pcas}
N 1060 -770 1060 -740 {lab=si2}
N 1060 -740 1060 -710 {lab=si2}
N 1220 -770 1220 -740 {lab=st}
N 1220 -740 1220 -710 {lab=st}
N 1060 -650 1060 -620 {lab=IZTC}
N 1220 -650 1220 -620 {lab=tail}
N 380 -180 380 -260 {lab=a}
N 420 -210 420 -260 {lab=a}
N 380 -260 520 -260 {lab=a}
N 520 -210 520 -260 {lab=a}
N 420 -150 420 -110 {lab=VSS}
N 420 -180 440 -180 {lab=VSS}
N 440 -180 440 -110 {lab=VSS}
N 520 -150 520 -110 {lab=VSS}
N 720 -330 720 -460 {lab=b}
N 720 -270 720 -110 {lab=VSS}
N 960 -260 1720 -260 {lab=qb}
N 980 -180 980 -260 {lab=qb}
N 1020 -210 1020 -260 {lab=qb}
N 1020 -150 1020 -110 {lab=VSS}
N 1020 -180 1040 -180 {lab=VSS}
N 1040 -180 1040 -110 {lab=VSS}
N 1080 -180 1080 -260 {lab=qb}
N 1120 -210 1120 -260 {lab=qb}
N 1120 -150 1120 -110 {lab=VSS}
N 1120 -180 1140 -180 {lab=VSS}
N 1140 -180 1140 -110 {lab=VSS}
N 1180 -180 1180 -260 {lab=qb}
N 1220 -210 1220 -260 {lab=qb}
N 1220 -150 1220 -110 {lab=VSS}
N 1220 -180 1240 -180 {lab=VSS}
N 1240 -180 1240 -110 {lab=VSS}
N 1280 -180 1280 -260 {lab=qb}
N 1320 -210 1320 -260 {lab=qb}
N 1320 -150 1320 -110 {lab=VSS}
N 1320 -180 1340 -180 {lab=VSS}
N 1340 -180 1340 -110 {lab=VSS}
N 1380 -180 1380 -260 {lab=qb}
N 1420 -210 1420 -260 {lab=qb}
N 1420 -150 1420 -110 {lab=VSS}
N 1420 -180 1440 -180 {lab=VSS}
N 1440 -180 1440 -110 {lab=VSS}
N 1480 -180 1480 -260 {lab=qb}
N 1520 -210 1520 -260 {lab=qb}
N 1520 -150 1520 -110 {lab=VSS}
N 1520 -180 1540 -180 {lab=VSS}
N 1540 -180 1540 -110 {lab=VSS}
N 1580 -180 1580 -260 {lab=qb}
N 1620 -210 1620 -260 {lab=qb}
N 1620 -150 1620 -110 {lab=VSS}
N 1620 -180 1640 -180 {lab=VSS}
N 1640 -180 1640 -110 {lab=VSS}
N 1680 -180 1680 -260 {lab=qb}
N 1720 -210 1720 -260 {lab=qb}
N 1720 -150 1720 -110 {lab=VSS}
N 1720 -180 1740 -180 {lab=VSS}
N 1740 -180 1740 -110 {lab=VSS}
N 360 -110 1740 -110 {lab=VSS}
N 1520 -850 1520 -880 {lab=tail}
N 1720 -850 1720 -880 {lab=tail}
N 1520 -880 1620 -880 {lab=tail}
N 1620 -880 1720 -880 {lab=tail}
N 1620 -880 1620 -910 {lab=tail}
N 1520 -820 1540 -820 {lab=tail}
N 1540 -820 1540 -880 {lab=tail}
N 1720 -820 1700 -820 {lab=tail}
N 1700 -820 1700 -880 {lab=tail}
N 1480 -820 1450 -820 {lab=a}
N 1760 -820 1790 -820 {lab=tap}
N 1520 -790 1520 -750 {lab=d1}
N 1520 -750 1520 -710 {lab=d1}
N 1560 -680 1620 -680 {lab=d1}
N 1620 -680 1680 -680 {lab=d1}
N 1620 -680 1620 -750 {lab=d1}
N 1620 -750 1520 -750 {lab=d1}
N 1520 -650 1520 -600 {lab=VSS}
N 1520 -680 1500 -680 {lab=VSS}
N 1500 -680 1500 -600 {lab=VSS}
N 1720 -650 1720 -600 {lab=VSS}
N 1720 -680 1740 -680 {lab=VSS}
N 1740 -680 1740 -600 {lab=VSS}
N 1720 -790 1720 -750 {lab=x}
N 1720 -750 1720 -710 {lab=x}
N 1720 -750 1760 -750 {lab=x}
N 1760 -750 1940 -750 {lab=x}
N 1940 -750 1940 -680 {lab=x}
N 1940 -680 1980 -680 {lab=x}
N 2020 -830 2020 -750 {lab=pgate}
N 2200 -900 2200 -880 {lab=x}
N 2200 -820 2200 -800 {lab=cz}
N 2200 -800 2200 -780 {lab=cz}
N 2200 -720 2200 -700 {lab=pgate}
N 2020 -750 2020 -710 {lab=pgate}
N 2020 -750 2060 -750 {lab=pgate}
N 2020 -650 2020 -600 {lab=VSS}
N 2020 -680 2040 -680 {lab=VSS}
N 2040 -680 2040 -600 {lab=VSS}
N 1480 -600 2040 -600 {lab=VSS}
N 1980 -860 1950 -860 {lab=pbias}
N 2020 -890 2020 -940 {lab=VDD}
N 2020 -860 2040 -860 {lab=VDD}
N 2040 -860 2040 -940 {lab=VDD}
N 1980 -940 2040 -940 {lab=VDD}
N 2480 -940 3580 -940 {lab=VDD}
N 2480 -540 3600 -540 {lab=VSS}
N 2580 -890 2580 -940 {lab=VDD}
N 2580 -860 2600 -860 {lab=VDD}
N 2600 -860 2600 -940 {lab=VDD}
N 2540 -860 2510 -860 {lab=pgate}
N 2580 -830 2580 -760 {lab=sense}
N 2580 -760 2580 -730 {lab=sense}
N 2580 -760 2540 -760 {lab=sense}
N 2580 -670 2580 -650 {lab=rs}
N 2580 -650 2580 -630 {lab=rs}
N 2580 -570 2580 -540 {lab=VSS}
N 2860 -890 2860 -940 {lab=VDD}
N 2860 -860 2880 -860 {lab=VDD}
N 2880 -860 2880 -940 {lab=VDD}
N 2820 -860 2790 -860 {lab=pgate}
N 2860 -830 2860 -800 {lab=sh}
N 2860 -800 2860 -770 {lab=sh}
N 2860 -740 2880 -740 {lab=VDD}
N 2880 -740 2880 -860 {lab=VDD}
N 2820 -740 2790 -740 {lab=kick}
N 2860 -710 2860 -680 {lab=sense}
N 3120 -890 3120 -940 {lab=VDD}
N 3120 -860 3140 -860 {lab=VDD}
N 3140 -860 3140 -940 {lab=VDD}
N 3080 -860 3050 -860 {lab=VSS}
N 3120 -830 3120 -760 {lab=kick}
N 3120 -760 3120 -710 {lab=kick}
N 3080 -680 3050 -680 {lab=sense}
N 3120 -650 3120 -540 {lab=VSS}
N 3120 -680 3140 -680 {lab=VSS}
N 3140 -680 3140 -540 {lab=VSS}
N 3360 -710 3360 -740 {lab=pgate}
N 3320 -680 3290 -680 {lab=kick}
N 3360 -650 3360 -540 {lab=VSS}
N 3360 -680 3380 -680 {lab=VSS}
N 3380 -680 3380 -540 {lab=VSS}
N 3580 -710 3580 -940 {lab=VDD}
N 3540 -680 3510 -680 {lab=kick}
N 3580 -650 3580 -620 {lab=x}
N 3580 -680 3600 -680 {lab=VSS}
N 3600 -680 3600 -540 {lab=VSS}
C {devices/iopin.sym} -700 -940 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -700 -900 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} -700 -860 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/iopin.sym} -700 -820 0 0 {name=p4 lab=VREFGND sim_pinnumber=4}
C {devices/opin.sym} -700 -780 0 0 {name=p5 lab=IZTC sim_pinnumber=5}
C {devices/ipin.sym} -700 -720 0 0 {name=p6 lab=TRIM_MAG[4:0] sim_pinnumber=6}
C {devices/ipin.sym} -700 -680 0 0 {name=p7 lab=TRIM_RATIO[2:0] sim_pinnumber=7}
C {devices/lab_pin.sym} -300 -880 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -480 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -800 0 0 {name=MN
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -800 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -560 0 0 {name=MND
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -640 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -800 0 0 {name=MPC
l=16u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -720 0 1 {name=l5 sig_type=std_logic lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -560 0 0 {name=MNC
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -560 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -800 0 0 {name=MPP
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -720 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -560 0 0 {name=MNP
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -560 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 340 -880 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 1 {name=MA
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -800 0 0 {name=MB
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -680 0 1 {name=MCA
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -680 0 0 {name=MCB
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 460 -800 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 460 -680 0 0 {name=l11 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 380 -740 0 1 {name=l12 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 540 -740 0 0 {name=l13 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 540 -620 0 1 {name=l15 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -800 0 1 {name=MR
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -800 0 0 {name=MI1
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -680 0 1 {name=MCR
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -680 0 0 {name=MCI1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 800 -800 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 800 -680 0 0 {name=l17 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 720 -740 0 1 {name=l18 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 880 -740 0 0 {name=l19 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l20 sig_type=std_logic lab=r2top}
C {devices/lab_wire.sym} 970 -620 0 0 {name=l21 sig_type=std_logic lab=IZTC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -800 0 1 {name=MI2
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MT
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -680 0 1 {name=MCI2
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -680 0 0 {name=MCT
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1140 -800 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 1140 -680 0 0 {name=l23 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1060 -740 0 1 {name=l24 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 1220 -740 0 0 {name=l25 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l26 sig_type=std_logic lab=tail}
C {sg13g2_pr/npn13G2.sym} 400 -180 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/rppd.sym} 520 -180 0 0 {name=R1A
w=1e-6
l=1782.90e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l27 sig_type=std_logic lab=a}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=R1B
w=1e-6
l=1730.96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l28 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 960 -260 0 0 {name=l30 sig_type=std_logic lab=qb}
C {sg13g2_pr/npn13G2.sym} 1000 -180 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1100 -180 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1200 -180 0 0 {name=Q2C
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1300 -180 0 0 {name=Q2D
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1400 -180 0 0 {name=Q2E
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1500 -180 0 0 {name=Q2F
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1600 -180 0 0 {name=Q2G
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {sg13g2_pr/npn13G2.sym} 1700 -180 0 0 {name=Q2H
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {devices/lab_pin.sym} 360 -110 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -820 0 0 {name=M1
l=5u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -820 0 1 {name=M2
l=5u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -910 0 0 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1450 -820 0 0 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1790 -820 0 1 {name=l38 sig_type=std_logic lab=tap}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -680 0 1 {name=M3
l=16u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -680 0 0 {name=M4
l=16u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -750 0 0 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 1760 -750 0 0 {name=l40 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 2200 -850 0 0 {name=RZ
w=1e-6
l=200e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=l41 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 2200 -750 0 0 {name=CC
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -900 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2200 -700 0 0 {name=l63 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -680 0 0 {name=M6
l=16u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -860 0 0 {name=M7
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -750 0 1 {name=l42 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1950 -860 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1980 -940 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -940 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -540 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -860 0 0 {name=MS
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2510 -860 0 0 {name=l48 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2540 -760 0 0 {name=l49 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} 2580 -700 0 0 {name=RS1
w=1e-6
l=400e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2580 -650 0 0 {name=l50 sig_type=std_logic lab=rs}
C {sg13g2_pr/rhigh.sym} 2580 -600 0 0 {name=RS2
w=1e-6
l=150e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -860 0 0 {name=MSH
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2790 -860 0 0 {name=l51 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2860 -800 0 0 {name=l52 sig_type=std_logic lab=sh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -740 0 0 {name=MSW
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2790 -740 0 0 {name=l53 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2860 -680 0 0 {name=l54 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -860 0 0 {name=MPU
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3050 -860 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 -760 0 1 {name=l56 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -680 0 0 {name=MSN
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3050 -680 0 0 {name=l57 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -680 0 0 {name=MK
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 -740 0 1 {name=l58 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3290 -680 0 0 {name=l59 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 -680 0 0 {name=MKX
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 -680 0 0 {name=l60 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3580 -620 0 0 {name=l61 sig_type=std_logic lab=x}
C {trim_ratio.sym} 1100 -440 0 0 {name=XRAT}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=lXRAT0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=lXRAT1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=lXRAT2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=lXRAT3 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=lXRAT4 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 -440 0 1 {name=lXRATd0 sig_type=std_logic lab=TRIM_RATIO[2]}
C {devices/lab_pin.sym} 1180 -420 0 1 {name=lXRATd1 sig_type=std_logic lab=TRIM_RATIO[1]}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=lXRATd2 sig_type=std_logic lab=TRIM_RATIO[0]}
C {trim_magnitude.sym} 2000 -400 0 0 {name=XMAG}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=lXMAG0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -380 0 0 {name=lXMAG1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=lXMAG2 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 1920 -340 0 0 {name=lXMAG3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1920 -320 0 0 {name=lXMAG4 sig_type=std_logic lab=VREFGND}
C {devices/lab_pin.sym} 2080 -400 0 1 {name=lXMAGd0 sig_type=std_logic lab=TRIM_MAG[4]}
C {devices/lab_pin.sym} 2080 -380 0 1 {name=lXMAGd1 sig_type=std_logic lab=TRIM_MAG[3]}
C {devices/lab_pin.sym} 2080 -360 0 1 {name=lXMAGd2 sig_type=std_logic lab=TRIM_MAG[2]}
C {devices/lab_pin.sym} 2080 -340 0 1 {name=lXMAGd3 sig_type=std_logic lab=TRIM_MAG[1]}
C {devices/lab_pin.sym} 2080 -320 0 1 {name=lXMAGd4 sig_type=std_logic lab=TRIM_MAG[0]}
