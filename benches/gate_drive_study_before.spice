* bandgap_ref before the gate-drive change: the netlist that xschem wrote from
* schematics/bandgap_ref.sch at commit 4f2e3a9, without its path comments, kept as the study's starting point
.subckt bandgap_ref VDD VSS VREF VREFGND IZTC TRIM_MAG[4] TRIM_MAG[3] TRIM_MAG[2] TRIM_MAG[1] TRIM_MAG[0] TRIM_RATIO[2]
+ TRIM_RATIO[1] TRIM_RATIO[0]
*.PININFO VDD:B VSS:B VREF:O VREFGND:B IZTC:O TRIM_MAG[4:0]:I TRIM_RATIO[2:0]:I
XMN nbias pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMND nbias nbias VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=1
XMPC pcas pcas VDD VDD sg13_hv_pmos w=2u l=16u ng=1 m=1
XMNC pcas nbias VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMPP pbias pbias VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMNP pbias nbias VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=1
XMA sa pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMB sb pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMCA a pcas sa VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XMCB b pcas sb VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XMR sr pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMI1 si1 pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMCR r2top pcas sr VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XMCI1 IZTC pcas si1 VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XMI2 si2 pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMT st pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMCI2 IZTC pcas si2 VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XMCT tail pcas st VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XQ1 a a VSS VSS npn13G2 Nx=1 selft=0
XR1A a VSS VSS rppd w=1e-6 l=1782.90e-6 m=1 b=0
XR1B b VSS VSS rppd w=1e-6 l=1730.96e-6 m=1 b=0
XQ2A qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2B qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2C qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2D qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2E qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2F qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2G qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2H qb qb VSS VSS npn13G2 Nx=1 selft=0
XM1 d1 a tail tail sg13_hv_pmos w=50u l=5u ng=10 m=1
XM2 x tap tail tail sg13_hv_pmos w=50u l=5u ng=10 m=1
XM3 d1 d1 VSS VSS sg13_hv_nmos w=16u l=16u ng=4 m=1
XM4 x d1 VSS VSS sg13_hv_nmos w=16u l=16u ng=4 m=1
XRZ x cz VSS rppd w=1e-6 l=200e-6 m=1 b=0
XCC cz pgate cap_cmim w=50e-6 l=50e-6 m=1
XM6 pgate x VSS VSS sg13_hv_nmos w=32u l=16u ng=8 m=1
XM7 pgate pbias VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMS sense pgate VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XRS1 sense rs VSS rppd w=1e-6 l=400e-6 m=1 b=0
XRS2 rs VSS VSS rhigh w=1e-6 l=150e-6 m=1 b=0
XMSH sh pgate VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1
XMSW sense kick sh VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMPU kick VSS VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1 m=1
XMSN kick sense VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMK pgate kick VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XMKX VDD kick x VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XRAT VDD VSS b tap qb TRIM_RATIO[2] TRIM_RATIO[1] TRIM_RATIO[0] trim_ratio
XMAG VDD VSS r2top VREF VREFGND TRIM_MAG[4] TRIM_MAG[3] TRIM_MAG[2] TRIM_MAG[1] TRIM_MAG[0] trim_magnitude
.ends

* expanding   symbol:  trim_ratio.sym # of pins=8
.subckt trim_ratio VDD VSS TOP SENSE BOT D2 D1 D0
*.PININFO VDD:B VSS:B TOP:B SENSE:O BOT:B D2:I D1:I D0:I
XRS0 TOP tap1 VSS rppd w=1e-6 l=13.34e-6 m=1 b=0
XRS1 tap1 tap2 VSS rppd w=1e-6 l=12.05e-6 m=1 b=0
XRS2 tap2 tap3 VSS rppd w=1e-6 l=10.94e-6 m=1 b=0
XRS3 tap3 tap4 VSS rppd w=1e-6 l=9.97e-6 m=1 b=0
XRS4 tap4 tap5 VSS rppd w=1e-6 l=9.13e-6 m=1 b=0
XRS5 tap5 tap6 VSS rppd w=1e-6 l=8.38e-6 m=1 b=0
XRS6 tap6 tap7 VSS rppd w=1e-6 l=7.72e-6 m=1 b=0
XRB tap7 BOT VSS rppd w=1e-6 l=200.95e-6 m=1 b=0
XMS0_0 s1_0 DN0 TOP VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_1 s1_0 D0 tap1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_2 s1_1 DN0 tap2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_3 s1_1 D0 tap3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_4 s1_2 DN0 tap4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_5 s1_2 D0 tap5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_6 s1_3 DN0 tap6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_7 s1_3 D0 tap7 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_0 s2_0 DN1 s1_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_1 s2_0 D1 s1_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_2 s2_1 DN1 s1_2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_3 s2_1 D1 s1_3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_0 SENSE DN2 s2_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_1 SENSE D2 s2_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP0 DN0 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN0 DN0 D0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP1 DN1 D1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN1 DN1 D1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP2 DN2 D2 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN2 DN2 D2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends


* expanding   symbol:  trim_magnitude.sym # of pins=10
.subckt trim_magnitude VDD VSS TOP OUT BOT D4 D3 D2 D1 D0
*.PININFO VDD:B VSS:B TOP:B OUT:O BOT:B D4:I D3:I D2:I D1:I D0:I
XRS31 TOP tap30 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS30 tap30 tap29 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS29 tap29 tap28 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS28 tap28 tap27 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS27 tap27 tap26 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS26 tap26 tap25 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS25 tap25 tap24 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS24 tap24 tap23 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS23 tap23 tap22 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS22 tap22 tap21 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS21 tap21 tap20 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS20 tap20 tap19 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS19 tap19 tap18 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS18 tap18 tap17 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS17 tap17 tap16 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS16 tap16 tap15 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS15 tap15 tap14 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS14 tap14 tap13 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS13 tap13 tap12 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS12 tap12 tap11 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS11 tap11 tap10 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS10 tap10 tap9 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS9 tap9 tap8 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS8 tap8 tap7 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS7 tap7 tap6 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS6 tap6 tap5 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS5 tap5 tap4 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS4 tap4 tap3 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS3 tap3 tap2 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS2 tap2 tap1 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRS1 tap1 tap0 VSS rppd w=1e-6 l=6.16e-6 m=1 b=0
XRB tap0 mid VSS rppd w=1e-6 l=1060.07e-6 m=1 b=0
XRH mid BOT VSS rhigh w=1e-6 l=14.79e-6 m=1 b=0
XMS0_0 s1_0 DN0 tap0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_1 s1_0 D0 tap1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_2 s1_1 DN0 tap2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_3 s1_1 D0 tap3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_4 s1_2 DN0 tap4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_5 s1_2 D0 tap5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_6 s1_3 DN0 tap6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_7 s1_3 D0 tap7 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_8 s1_4 DN0 tap8 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_9 s1_4 D0 tap9 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_10 s1_5 DN0 tap10 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_11 s1_5 D0 tap11 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_12 s1_6 DN0 tap12 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_13 s1_6 D0 tap13 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_14 s1_7 DN0 tap14 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_15 s1_7 D0 tap15 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_16 s1_8 DN0 tap16 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_17 s1_8 D0 tap17 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_18 s1_9 DN0 tap18 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_19 s1_9 D0 tap19 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_20 s1_10 DN0 tap20 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_21 s1_10 D0 tap21 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_22 s1_11 DN0 tap22 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_23 s1_11 D0 tap23 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_24 s1_12 DN0 tap24 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_25 s1_12 D0 tap25 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_26 s1_13 DN0 tap26 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_27 s1_13 D0 tap27 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_28 s1_14 DN0 tap28 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_29 s1_14 D0 tap29 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_30 s1_15 DN0 tap30 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS0_31 s1_15 D0 TOP VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_0 s2_0 DN1 s1_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_1 s2_0 D1 s1_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_2 s2_1 DN1 s1_2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_3 s2_1 D1 s1_3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_4 s2_2 DN1 s1_4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_5 s2_2 D1 s1_5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_6 s2_3 DN1 s1_6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_7 s2_3 D1 s1_7 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_8 s2_4 DN1 s1_8 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_9 s2_4 D1 s1_9 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_10 s2_5 DN1 s1_10 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_11 s2_5 D1 s1_11 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_12 s2_6 DN1 s1_12 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_13 s2_6 D1 s1_13 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_14 s2_7 DN1 s1_14 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS1_15 s2_7 D1 s1_15 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_0 s3_0 DN2 s2_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_1 s3_0 D2 s2_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_2 s3_1 DN2 s2_2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_3 s3_1 D2 s2_3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_4 s3_2 DN2 s2_4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_5 s3_2 D2 s2_5 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_6 s3_3 DN2 s2_6 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS2_7 s3_3 D2 s2_7 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS3_0 s4_0 DN3 s3_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS3_1 s4_0 D3 s3_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS3_2 s4_1 DN3 s3_2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS3_3 s4_1 D3 s3_3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS4_0 OUT DN4 s4_0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMS4_1 OUT D4 s4_1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP0 DN0 D0 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN0 DN0 D0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP1 DN1 D1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN1 DN1 D1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP2 DN2 D2 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN2 DN2 D2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP3 DN3 D3 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN3 DN3 D3 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMIP4 DN4 D4 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMIN4 DN4 D4 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

