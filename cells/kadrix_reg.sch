v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=vb}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=nbias}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=trim0}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=trim1}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=trim2}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=unity}
C {opin.sym} 200 -400 0 0 {name=p10 lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* mirror diode, long for matching, 10 nA per square keeps its Vsd above 0.19 V at ff 70 C}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* mirror output, matches M3}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=pass_gate}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pass device, narrow enough that pass_gate stays below the mirror node at ff 70 C, so M4 stays saturated like M3}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pass_gate}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=va}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* en pull-up, long so its off leakage into pass_gate stays a few pA at ff 70 C}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=pass_gate}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* feedback input, wide for weak inversion and low offset}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=feedback}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reference input, matches M1}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=pass_gate}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* tail, copies the 5 nA nbias diode 1:1}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X
* Miller capacitor, 1 pF puts the unity-gain frequency near 14 kHz with the 74 nS input pair}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=miller}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=va}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X
* decoupling, 1 pF keeps the second pole (gm of M6 over this) well above the unity-gain frequency with no ring load}
C {lab_pin.sym} 200 570 0 0 {name=l31 lab=va}
C {lab_pin.sym} 200 630 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X
* wire estimate}
C {lab_pin.sym} 400 570 0 0 {name=l33 lab=feedback}
C {lab_pin.sym} 400 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X
* wire estimate}
C {lab_pin.sym} 600 570 0 0 {name=l35 lab=pass_gate}
C {lab_pin.sym} 600 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X
* wire estimate}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=va}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R1[8:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* divider top, 9 of 132 units of 0.7 um x 73.5 um (18.9 MOhm); a tap with n units above it gives alpha = 132/(132 - n), within 0.0032 of 1.07 + 0.02*k}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=va,r1n[7:0]}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=r1n[7:0],tap0}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=R2[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 11 units above, alpha 1.0909}
C {lab_pin.sym} 200 770 0 0 {name=l41 lab=tap0,r2n[0:0]}
C {lab_pin.sym} 200 830 0 0 {name=l42 lab=r2n[0:0],tap1}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=R3[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 13 units above, alpha 1.1092}
C {lab_pin.sym} 400 770 0 0 {name=l43 lab=tap1,r3n[0:0]}
C {lab_pin.sym} 400 830 0 0 {name=l44 lab=r3n[0:0],tap2}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=R4[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 15 units above, alpha 1.1282}
C {lab_pin.sym} 600 770 0 0 {name=l45 lab=tap2,r4n[0:0]}
C {lab_pin.sym} 600 830 0 0 {name=l46 lab=r4n[0:0],tap3}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=R5[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 17 units above, alpha 1.1478}
C {lab_pin.sym} 800 770 0 0 {name=l47 lab=tap3,r5n[0:0]}
C {lab_pin.sym} 800 830 0 0 {name=l48 lab=r5n[0:0],tap4}
C {sg13g2_pr/rhigh.sym} 1000 800 0 0 {name=R6[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 19 units above, alpha 1.1681}
C {lab_pin.sym} 1000 770 0 0 {name=l49 lab=tap4,r6n[0:0]}
C {lab_pin.sym} 1000 830 0 0 {name=l50 lab=r6n[0:0],tap5}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=R7[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 21 units above, alpha 1.1892}
C {lab_pin.sym} 1200 770 0 0 {name=l51 lab=tap5,r7n[0:0]}
C {lab_pin.sym} 1200 830 0 0 {name=l52 lab=r7n[0:0],tap6}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=R8[1:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* 23 units above, alpha 1.2110}
C {lab_pin.sym} 1400 770 0 0 {name=l53 lab=tap6,r8n[0:0]}
C {lab_pin.sym} 1400 830 0 0 {name=l54 lab=r8n[0:0],tap7}
C {sg13g2_pr/rhigh.sym} 1600 800 0 0 {name=R9[108:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* divider bottom, 109 units}
C {lab_pin.sym} 1600 770 0 0 {name=l55 lab=tap7,r9n[107:0]}
C {lab_pin.sym} 1600 830 0 0 {name=l56 lab=r9n[107:0],vss}
C {sg13g2_pr/rhigh.sym} 1000 600 0 0 {name=R10[13:0] w=0.7u l=73.5u b=0 m=1 model=rhigh body=vss spiceprefix=X
* Miller zero nulling, 14 units (2.0 MOhm) is above 1/gm of M6 at the lightest load, so the zero lies in the left half-plane}
C {lab_pin.sym} 1000 570 0 0 {name=l89 lab=pass_gate,r10n[12:0]}
C {lab_pin.sym} 1000 630 0 0 {name=l90 lab=r10n[12:0],miller}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* select inverters are static, sized for leakage alone}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=trim0}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=trim0_n}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* shortest L leaks least here, because of the halo implant}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=trim0_n}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=trim0}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l66 lab=trim1}
C {lab_pin.sym} 220 1030 0 1 {name=l67 lab=trim1_n}
C {lab_pin.sym} 220 1000 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l69 lab=trim1_n}
C {lab_pin.sym} 180 1200 0 0 {name=l70 lab=trim1}
C {lab_pin.sym} 220 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=trim2_n}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l77 lab=trim2_n}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 420 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l82 lab=unity}
C {lab_pin.sym} 620 1030 0 1 {name=l83 lab=unity_n}
C {lab_pin.sym} 620 1000 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l85 lab=unity_n}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=unity}
C {lab_pin.sym} 620 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* selector switches carry no DC current, so they are minimum size for least load on the taps}
C {lab_pin.sym} 20 1370 0 1 {name=l101 lab=tap0}
C {lab_pin.sym} -20 1400 0 0 {name=l102 lab=trim0_n}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=pair0}
C {lab_pin.sym} 20 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l105 lab=tap0}
C {lab_pin.sym} -20 1600 0 0 {name=l106 lab=trim0}
C {lab_pin.sym} 20 1630 0 1 {name=l107 lab=pair0}
C {lab_pin.sym} 20 1600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l109 lab=tap1}
C {lab_pin.sym} 180 1400 0 0 {name=l110 lab=trim0}
C {lab_pin.sym} 220 1430 0 1 {name=l111 lab=pair0}
C {lab_pin.sym} 220 1400 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l113 lab=tap1}
C {lab_pin.sym} 180 1600 0 0 {name=l114 lab=trim0_n}
C {lab_pin.sym} 220 1630 0 1 {name=l115 lab=pair0}
C {lab_pin.sym} 220 1600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l117 lab=tap2}
C {lab_pin.sym} 380 1400 0 0 {name=l118 lab=trim0_n}
C {lab_pin.sym} 420 1430 0 1 {name=l119 lab=pair1}
C {lab_pin.sym} 420 1400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l121 lab=tap2}
C {lab_pin.sym} 380 1600 0 0 {name=l122 lab=trim0}
C {lab_pin.sym} 420 1630 0 1 {name=l123 lab=pair1}
C {lab_pin.sym} 420 1600 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l125 lab=tap3}
C {lab_pin.sym} 580 1400 0 0 {name=l126 lab=trim0}
C {lab_pin.sym} 620 1430 0 1 {name=l127 lab=pair1}
C {lab_pin.sym} 620 1400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l129 lab=tap3}
C {lab_pin.sym} 580 1600 0 0 {name=l130 lab=trim0_n}
C {lab_pin.sym} 620 1630 0 1 {name=l131 lab=pair1}
C {lab_pin.sym} 620 1600 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l133 lab=tap4}
C {lab_pin.sym} 780 1400 0 0 {name=l134 lab=trim0_n}
C {lab_pin.sym} 820 1430 0 1 {name=l135 lab=pair2}
C {lab_pin.sym} 820 1400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l137 lab=tap4}
C {lab_pin.sym} 780 1600 0 0 {name=l138 lab=trim0}
C {lab_pin.sym} 820 1630 0 1 {name=l139 lab=pair2}
C {lab_pin.sym} 820 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l141 lab=tap5}
C {lab_pin.sym} 980 1400 0 0 {name=l142 lab=trim0}
C {lab_pin.sym} 1020 1430 0 1 {name=l143 lab=pair2}
C {lab_pin.sym} 1020 1400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l145 lab=tap5}
C {lab_pin.sym} 980 1600 0 0 {name=l146 lab=trim0_n}
C {lab_pin.sym} 1020 1630 0 1 {name=l147 lab=pair2}
C {lab_pin.sym} 1020 1600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l149 lab=tap6}
C {lab_pin.sym} 1180 1400 0 0 {name=l150 lab=trim0_n}
C {lab_pin.sym} 1220 1430 0 1 {name=l151 lab=pair3}
C {lab_pin.sym} 1220 1400 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l153 lab=tap6}
C {lab_pin.sym} 1180 1600 0 0 {name=l154 lab=trim0}
C {lab_pin.sym} 1220 1630 0 1 {name=l155 lab=pair3}
C {lab_pin.sym} 1220 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l157 lab=tap7}
C {lab_pin.sym} 1380 1400 0 0 {name=l158 lab=trim0}
C {lab_pin.sym} 1420 1430 0 1 {name=l159 lab=pair3}
C {lab_pin.sym} 1420 1400 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l161 lab=tap7}
C {lab_pin.sym} 1380 1600 0 0 {name=l162 lab=trim0_n}
C {lab_pin.sym} 1420 1630 0 1 {name=l163 lab=pair3}
C {lab_pin.sym} 1420 1600 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l165 lab=pair0}
C {lab_pin.sym} 1580 1400 0 0 {name=l166 lab=trim1_n}
C {lab_pin.sym} 1620 1430 0 1 {name=l167 lab=half0}
C {lab_pin.sym} 1620 1400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l169 lab=pair0}
C {lab_pin.sym} 1580 1600 0 0 {name=l170 lab=trim1}
C {lab_pin.sym} 1620 1630 0 1 {name=l171 lab=half0}
C {lab_pin.sym} 1620 1600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l173 lab=pair1}
C {lab_pin.sym} 1780 1400 0 0 {name=l174 lab=trim1}
C {lab_pin.sym} 1820 1430 0 1 {name=l175 lab=half0}
C {lab_pin.sym} 1820 1400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l177 lab=pair1}
C {lab_pin.sym} 1780 1600 0 0 {name=l178 lab=trim1_n}
C {lab_pin.sym} 1820 1630 0 1 {name=l179 lab=half0}
C {lab_pin.sym} 1820 1600 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l181 lab=pair2}
C {lab_pin.sym} 1980 1400 0 0 {name=l182 lab=trim1_n}
C {lab_pin.sym} 2020 1430 0 1 {name=l183 lab=half1}
C {lab_pin.sym} 2020 1400 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l185 lab=pair2}
C {lab_pin.sym} 1980 1600 0 0 {name=l186 lab=trim1}
C {lab_pin.sym} 2020 1630 0 1 {name=l187 lab=half1}
C {lab_pin.sym} 2020 1600 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l189 lab=pair3}
C {lab_pin.sym} 2180 1400 0 0 {name=l190 lab=trim1}
C {lab_pin.sym} 2220 1430 0 1 {name=l191 lab=half1}
C {lab_pin.sym} 2220 1400 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l193 lab=pair3}
C {lab_pin.sym} 2180 1600 0 0 {name=l194 lab=trim1_n}
C {lab_pin.sym} 2220 1630 0 1 {name=l195 lab=half1}
C {lab_pin.sym} 2220 1600 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l197 lab=half0}
C {lab_pin.sym} 2380 1400 0 0 {name=l198 lab=trim2_n}
C {lab_pin.sym} 2420 1430 0 1 {name=l199 lab=tap}
C {lab_pin.sym} 2420 1400 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l201 lab=half0}
C {lab_pin.sym} 2380 1600 0 0 {name=l202 lab=trim2}
C {lab_pin.sym} 2420 1630 0 1 {name=l203 lab=tap}
C {lab_pin.sym} 2420 1600 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l205 lab=half1}
C {lab_pin.sym} 2580 1400 0 0 {name=l206 lab=trim2}
C {lab_pin.sym} 2620 1430 0 1 {name=l207 lab=tap}
C {lab_pin.sym} 2620 1400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1600 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l209 lab=half1}
C {lab_pin.sym} 2580 1600 0 0 {name=l210 lab=trim2_n}
C {lab_pin.sym} 2620 1630 0 1 {name=l211 lab=tap}
C {lab_pin.sym} 2620 1600 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l213 lab=tap}
C {lab_pin.sym} 2780 1400 0 0 {name=l214 lab=unity_n}
C {lab_pin.sym} 2820 1430 0 1 {name=l215 lab=feedback}
C {lab_pin.sym} 2820 1400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l217 lab=tap}
C {lab_pin.sym} 2780 1600 0 0 {name=l218 lab=unity}
C {lab_pin.sym} 2820 1630 0 1 {name=l219 lab=feedback}
C {lab_pin.sym} 2820 1600 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l221 lab=va}
C {lab_pin.sym} 2980 1400 0 0 {name=l222 lab=unity}
C {lab_pin.sym} 3020 1430 0 1 {name=l223 lab=feedback}
C {lab_pin.sym} 3020 1400 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l225 lab=va}
C {lab_pin.sym} 2980 1600 0 0 {name=l226 lab=unity_n}
C {lab_pin.sym} 3020 1630 0 1 {name=l227 lab=feedback}
C {lab_pin.sym} 3020 1600 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* en inverter, static, sized for leakage alone}
C {lab_pin.sym} 820 -30 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l230 lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l231 lab=en_n}
C {lab_pin.sym} 820 0 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* shortest L leaks least here, because of the halo implant}
C {lab_pin.sym} 820 170 0 1 {name=l233 lab=en_n}
C {lab_pin.sym} 780 200 0 0 {name=l234 lab=en}
C {lab_pin.sym} 820 230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* va pull-down while en is low, so the rings stay still while the pass gate lags a supply ramp; minimum size leaks least}
C {lab_pin.sym} 1020 170 0 1 {name=l237 lab=va}
C {lab_pin.sym} 980 200 0 0 {name=l238 lab=en_n}
C {lab_pin.sym} 1020 230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l240 lab=vss}
