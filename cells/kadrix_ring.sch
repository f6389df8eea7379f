v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=va}
C {iopin.sym} 0 -470 0 0 {name=p2 lab=vss}
C {opin.sym} 0 -440 0 0 {name=p3 lab=out}
C {ipin.sym} 0 -410 0 0 {name=p4 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* short-L stack keeps the halo threshold while cutting the pull-up current to about 5 nA}
C {lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=va}
C {lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=stage1_p1}
C {lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, second of three}
C {lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=stage1_p1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=stage1_p2}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, third of three}
C {lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=stage1_p2}
C {lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* L = 0.2 um puts the NMOS threshold above the vb diode, stacked three to match the pull-up}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=stage1_n3}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=stage1_n1}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, second of three}
C {lab_pin.sym} 220 170 0 1 {name=l17 sig_type=std_logic lab=stage1_n1}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=stage1_n2}
C {lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M6 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, third of three}
C {lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=stage1_n2}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C1 w=3.3e-6 l=3.3e-6 m=1 model=cap_cmim spiceprefix=X
* 17 fF per stage sets f_ref near 100 kHz; the ring current does not depend on it}
C {lab_pin.sym} 300 420 0 0 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 300 480 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M7 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 420 -330 0 1 {name=l27 sig_type=std_logic lab=va}
C {lab_pin.sym} 380 -300 0 0 {name=l28 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -270 0 1 {name=l29 sig_type=std_logic lab=stage2_p1}
C {lab_pin.sym} 420 -300 0 1 {name=l30 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M8 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 420 -230 0 1 {name=l31 sig_type=std_logic lab=stage2_p1}
C {lab_pin.sym} 380 -200 0 0 {name=l32 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -170 0 1 {name=l33 sig_type=std_logic lab=stage2_p2}
C {lab_pin.sym} 420 -200 0 1 {name=l34 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M9 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 420 -130 0 1 {name=l35 sig_type=std_logic lab=stage2_p2}
C {lab_pin.sym} 380 -100 0 0 {name=l36 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -70 0 1 {name=l37 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -100 0 1 {name=l38 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M10 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 420 70 0 1 {name=l39 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 100 0 0 {name=l40 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 130 0 1 {name=l41 sig_type=std_logic lab=stage2_n1}
C {lab_pin.sym} 420 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M11 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 420 170 0 1 {name=l43 sig_type=std_logic lab=stage2_n1}
C {lab_pin.sym} 380 200 0 0 {name=l44 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 230 0 1 {name=l45 sig_type=std_logic lab=stage2_n2}
C {lab_pin.sym} 420 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M12 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 420 270 0 1 {name=l47 sig_type=std_logic lab=stage2_n2}
C {lab_pin.sym} 380 300 0 0 {name=l48 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 330 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 450 0 0 {name=C2 w=3.3e-6 l=3.3e-6 m=1 model=cap_cmim spiceprefix=X
* stage load, as stage 1}
C {lab_pin.sym} 500 420 0 0 {name=l51 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 500 480 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M13 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 620 -330 0 1 {name=l53 sig_type=std_logic lab=va}
C {lab_pin.sym} 580 -300 0 0 {name=l54 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -270 0 1 {name=l55 sig_type=std_logic lab=stage3_p1}
C {lab_pin.sym} 620 -300 0 1 {name=l56 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M14 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 620 -230 0 1 {name=l57 sig_type=std_logic lab=stage3_p1}
C {lab_pin.sym} 580 -200 0 0 {name=l58 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -170 0 1 {name=l59 sig_type=std_logic lab=stage3_p2}
C {lab_pin.sym} 620 -200 0 1 {name=l60 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M15 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 620 -130 0 1 {name=l61 sig_type=std_logic lab=stage3_p2}
C {lab_pin.sym} 580 -100 0 0 {name=l62 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -70 0 1 {name=l63 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 620 -100 0 1 {name=l64 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M16 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 620 70 0 1 {name=l65 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 580 100 0 0 {name=l66 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 130 0 1 {name=l67 sig_type=std_logic lab=stage3_n1}
C {lab_pin.sym} 620 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M17 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 620 170 0 1 {name=l69 sig_type=std_logic lab=stage3_n1}
C {lab_pin.sym} 580 200 0 0 {name=l70 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 230 0 1 {name=l71 sig_type=std_logic lab=stage3_n2}
C {lab_pin.sym} 620 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M18 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 620 270 0 1 {name=l73 sig_type=std_logic lab=stage3_n2}
C {lab_pin.sym} 580 300 0 0 {name=l74 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 450 0 0 {name=C3 w=3.3e-6 l=3.3e-6 m=1 model=cap_cmim spiceprefix=X
* stage load, as stage 1}
C {lab_pin.sym} 700 420 0 0 {name=l77 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 700 480 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M19 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 820 -330 0 1 {name=l79 sig_type=std_logic lab=va}
C {lab_pin.sym} 780 -300 0 0 {name=l80 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -270 0 1 {name=l81 sig_type=std_logic lab=stage4_p1}
C {lab_pin.sym} 820 -300 0 1 {name=l82 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M20 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 820 -230 0 1 {name=l83 sig_type=std_logic lab=stage4_p1}
C {lab_pin.sym} 780 -200 0 0 {name=l84 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -170 0 1 {name=l85 sig_type=std_logic lab=stage4_p2}
C {lab_pin.sym} 820 -200 0 1 {name=l86 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M21 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 820 -130 0 1 {name=l87 sig_type=std_logic lab=stage4_p2}
C {lab_pin.sym} 780 -100 0 0 {name=l88 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -70 0 1 {name=l89 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 820 -100 0 1 {name=l90 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M22 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 820 70 0 1 {name=l91 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 780 100 0 0 {name=l92 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 130 0 1 {name=l93 sig_type=std_logic lab=stage4_n1}
C {lab_pin.sym} 820 100 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M23 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 820 170 0 1 {name=l95 sig_type=std_logic lab=stage4_n1}
C {lab_pin.sym} 780 200 0 0 {name=l96 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 230 0 1 {name=l97 sig_type=std_logic lab=stage4_n2}
C {lab_pin.sym} 820 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M24 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 820 270 0 1 {name=l99 sig_type=std_logic lab=stage4_n2}
C {lab_pin.sym} 780 300 0 0 {name=l100 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 330 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=C4 w=3.3e-6 l=3.3e-6 m=1 model=cap_cmim spiceprefix=X
* stage load, as stage 1}
C {lab_pin.sym} 900 420 0 0 {name=l103 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 900 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M25 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 1020 -330 0 1 {name=l105 sig_type=std_logic lab=va}
C {lab_pin.sym} 980 -300 0 0 {name=l106 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 -270 0 1 {name=l107 sig_type=std_logic lab=stage5_p1}
C {lab_pin.sym} 1020 -300 0 1 {name=l108 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M26 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 1020 -230 0 1 {name=l109 sig_type=std_logic lab=stage5_p1}
C {lab_pin.sym} 980 -200 0 0 {name=l110 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 -170 0 1 {name=l111 sig_type=std_logic lab=stage5_p2}
C {lab_pin.sym} 1020 -200 0 1 {name=l112 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M27 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pull-up stack, as stage 1}
C {lab_pin.sym} 1020 -130 0 1 {name=l113 sig_type=std_logic lab=stage5_p2}
C {lab_pin.sym} 980 -100 0 0 {name=l114 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 -70 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -100 0 1 {name=l116 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M28 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 1020 70 0 1 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 100 0 0 {name=l118 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 130 0 1 {name=l119 sig_type=std_logic lab=stage5_n1}
C {lab_pin.sym} 1020 100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M29 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 1020 170 0 1 {name=l121 sig_type=std_logic lab=stage5_n1}
C {lab_pin.sym} 980 200 0 0 {name=l122 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 230 0 1 {name=l123 sig_type=std_logic lab=stage5_n2}
C {lab_pin.sym} 1020 200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M30 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pull-down stack, as stage 1}
C {lab_pin.sym} 1020 270 0 1 {name=l125 sig_type=std_logic lab=stage5_n2}
C {lab_pin.sym} 980 300 0 0 {name=l126 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1020 330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 450 0 0 {name=C5 w=3.3e-6 l=3.3e-6 m=1 model=cap_cmim spiceprefix=X
* stage load, as stage 1; the level shifter input adds a few fF here}
C {lab_pin.sym} 1100 420 0 0 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 480 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load on the stack node}
C {lab_pin.sym} 100 670 0 0 {name=l200 sig_type=std_logic lab=stage1_p1}
C {lab_pin.sym} 100 730 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 100 770 0 0 {name=l202 sig_type=std_logic lab=stage1_p2}
C {lab_pin.sym} 100 830 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 100 870 0 0 {name=l204 sig_type=std_logic lab=stage1_n1}
C {lab_pin.sym} 100 930 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1000 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 100 970 0 0 {name=l206 sig_type=std_logic lab=stage1_n2}
C {lab_pin.sym} 100 1030 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 200 670 0 0 {name=l208 sig_type=std_logic lab=stage2_p1}
C {lab_pin.sym} 200 730 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 200 770 0 0 {name=l210 sig_type=std_logic lab=stage2_p2}
C {lab_pin.sym} 200 830 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 200 870 0 0 {name=l212 sig_type=std_logic lab=stage2_n1}
C {lab_pin.sym} 200 930 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 200 970 0 0 {name=l214 sig_type=std_logic lab=stage2_n2}
C {lab_pin.sym} 200 1030 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 300 670 0 0 {name=l216 sig_type=std_logic lab=stage3_p1}
C {lab_pin.sym} 300 730 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C15 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 300 770 0 0 {name=l218 sig_type=std_logic lab=stage3_p2}
C {lab_pin.sym} 300 830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=C16 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 300 870 0 0 {name=l220 sig_type=std_logic lab=stage3_n1}
C {lab_pin.sym} 300 930 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 300 970 0 0 {name=l222 sig_type=std_logic lab=stage3_n2}
C {lab_pin.sym} 300 1030 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 400 670 0 0 {name=l224 sig_type=std_logic lab=stage4_p1}
C {lab_pin.sym} 400 730 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 400 770 0 0 {name=l226 sig_type=std_logic lab=stage4_p2}
C {lab_pin.sym} 400 830 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 400 870 0 0 {name=l228 sig_type=std_logic lab=stage4_n1}
C {lab_pin.sym} 400 930 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C21 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 400 970 0 0 {name=l230 sig_type=std_logic lab=stage4_n2}
C {lab_pin.sym} 400 1030 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 500 670 0 0 {name=l232 sig_type=std_logic lab=stage5_p1}
C {lab_pin.sym} 500 730 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 500 770 0 0 {name=l234 sig_type=std_logic lab=stage5_p2}
C {lab_pin.sym} 500 830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=C24 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 500 870 0 0 {name=l236 sig_type=std_logic lab=stage5_n1}
C {lab_pin.sym} 500 930 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=C25 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 500 970 0 0 {name=l238 sig_type=std_logic lab=stage5_n2}
C {lab_pin.sym} 500 1030 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M31 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* holds stage 1 at va while run is low; the stack device size fits an ordinary slot of the ring row}
C {lab_pin.sym} 1320 -330 0 1 {name=l300 sig_type=std_logic lab=va}
C {lab_pin.sym} 1280 -300 0 0 {name=l301 sig_type=std_logic lab=run}
C {lab_pin.sym} 1320 -270 0 1 {name=l302 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1320 -300 0 1 {name=l303 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M32 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* opens the stage 1 pull-down while run is low; with its gate at vdd it is a few kOhm against the sub-threshold stack, and the stack device size fits an ordinary slot}
C {lab_pin.sym} 1320 70 0 1 {name=l304 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1280 100 0 0 {name=l305 sig_type=std_logic lab=run}
C {lab_pin.sym} 1320 130 0 1 {name=l306 sig_type=std_logic lab=stage1_n3}
C {lab_pin.sym} 1320 100 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C26 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 600 870 0 0 {name=l308 sig_type=std_logic lab=stage1_n3}
C {lab_pin.sym} 600 930 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=C27 model=cparasitic C=6f spiceprefix=X
* estimated wire load of the stage node, 5.5 to 6.8 fF in the drawn core}
C {lab_pin.sym} 1300 670 0 0 {name=l320 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1300 730 0 0 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=C28 model=cparasitic C=6f spiceprefix=X
* estimated wire load, as stage 1}
C {lab_pin.sym} 1500 670 0 0 {name=l322 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1500 730 0 0 {name=l323 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 700 0 0 {name=C29 model=cparasitic C=6f spiceprefix=X
* estimated wire load, as stage 1}
C {lab_pin.sym} 1700 670 0 0 {name=l324 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1700 730 0 0 {name=l325 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=C30 model=cparasitic C=6f spiceprefix=X
* estimated wire load, as stage 1}
C {lab_pin.sym} 1900 670 0 0 {name=l326 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1900 730 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 700 0 0 {name=C31 model=cparasitic C=6f spiceprefix=X
* estimated wire load, as stage 1}
C {lab_pin.sym} 2100 670 0 0 {name=l328 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 730 0 0 {name=l329 sig_type=std_logic lab=vss}
