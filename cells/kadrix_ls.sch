v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -440 0 0 {name=p3 lab=va}
C {ipin.sym} 0 -410 0 0 {name=p6 lab=en}
C {ipin.sym} 0 -380 0 0 {name=p4 lab=in}
C {opin.sym} 0 -350 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sharpening inverters on va, each PMOS W 0.15 L 0.5 against an NMOS W 0.15 L 0.13, which the reverse short-channel effect makes about as weak, 5 to 60 nA over corners}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* balances M1, so the trip point sits near va/2}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* second sharpening inverter, drives sharp2 in about 100 ns at ss}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=va}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* second sharpening inverter}
C {lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 620 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* third sharpening inverter, gives the complement with an edge as fast as sharp2}
C {lab_pin.sym} 820 -330 0 1 {name=l17 sig_type=std_logic lab=va}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 820 -270 0 1 {name=l19 sig_type=std_logic lab=sharp3}
C {lab_pin.sym} 820 -300 0 1 {name=l20 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* third sharpening inverter}
C {lab_pin.sym} 1020 -330 0 1 {name=l21 sig_type=std_logic lab=sharp3}
C {lab_pin.sym} 980 -300 0 0 {name=l22 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* L 0.5 has the lowest threshold, 220 nA at ss and 560 nA at ff with va on its gate, ten times the tail limiter, with little gate load}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* matches M5}
C {lab_pin.sym} 1420 -330 0 1 {name=l29 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 sig_type=std_logic lab=sharp3}
C {lab_pin.sym} 1420 -270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* cross-coupled pair, small gates keep the switched charge low}
C {lab_pin.sym} 20 70 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 130 0 1 {name=l35 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* cross-coupled pair}
C {lab_pin.sym} 220 70 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l38 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 220 130 0 1 {name=l39 sig_type=std_logic lab=latch}
C {lab_pin.sym} 220 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter, six in series, gate at va so the latch current tracks the input drive}
C {lab_pin.sym} 420 70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l42 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 130 0 1 {name=l43 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 420 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 620 70 0 1 {name=l45 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 580 100 0 0 {name=l46 sig_type=std_logic lab=va}
C {lab_pin.sym} 620 130 0 1 {name=l47 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 620 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 820 70 0 1 {name=l49 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 780 100 0 0 {name=l50 sig_type=std_logic lab=va}
C {lab_pin.sym} 820 130 0 1 {name=l51 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 820 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 1020 70 0 1 {name=l53 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 980 100 0 0 {name=l54 sig_type=std_logic lab=va}
C {lab_pin.sym} 1020 130 0 1 {name=l55 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 1020 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 1220 70 0 1 {name=l57 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 1180 100 0 0 {name=l58 sig_type=std_logic lab=va}
C {lab_pin.sym} 1220 130 0 1 {name=l59 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 1220 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=M22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 1420 70 0 1 {name=l61 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 1380 100 0 0 {name=l62 sig_type=std_logic lab=va}
C {lab_pin.sym} 1420 130 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M23 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* en inverter, static, sized for leakage alone}
C {lab_pin.sym} 20 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l67 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* shortest L leaks least here, because of the halo implant}
C {lab_pin.sym} 220 470 0 1 {name=l69 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 180 500 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clears latch while en is low and va has collapsed, so M7 pulls latch_b high through the tail and the output rests low}
C {lab_pin.sym} 620 470 0 1 {name=l77 sig_type=std_logic lab=latch}
C {lab_pin.sym} 580 500 0 0 {name=l78 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 620 530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* starves the first vdd inverter, whose input edge is hundreds of ns long}
C {lab_pin.sym} 820 470 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l82 sig_type=std_logic lab=va}
C {lab_pin.sym} 820 530 0 1 {name=l83 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 820 500 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* minimum gate on the slow latch node}
C {lab_pin.sym} 1020 470 0 1 {name=l85 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 980 500 0 0 {name=l86 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1020 530 0 1 {name=l87 sig_type=std_logic lab=sharp_out}
C {lab_pin.sym} 1020 500 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* minimum gate on the slow latch node}
C {lab_pin.sym} 1220 470 0 1 {name=l89 sig_type=std_logic lab=sharp_out}
C {lab_pin.sym} 1180 500 0 0 {name=l90 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 530 0 1 {name=l91 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 1220 500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* starves the first vdd inverter}
C {lab_pin.sym} 1420 470 0 1 {name=l93 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 1380 500 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 500 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* output inverter, minimum size, drives one buffer input}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=sharp_out}
C {lab_pin.sym} 20 930 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 900 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* output inverter}
C {lab_pin.sym} 220 870 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 900 0 0 {name=l102 sig_type=std_logic lab=sharp_out}
C {lab_pin.sym} 220 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1800 -130 0 0 {name=l105 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1800 -70 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1900 -130 0 0 {name=l107 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1900 -70 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2000 -130 0 0 {name=l109 sig_type=std_logic lab=sharp_out}
C {lab_pin.sym} 2000 -70 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2100 -130 0 0 {name=l111 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 2100 -70 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2200 -130 0 0 {name=l113 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 2200 -70 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -100 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2300 -130 0 0 {name=l115 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 2300 -70 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2400 -130 0 0 {name=l117 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 2400 -70 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -100 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2500 -130 0 0 {name=l119 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 2500 -70 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -100 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2600 -130 0 0 {name=l121 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2600 -70 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -100 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2700 -130 0 0 {name=l123 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 2700 -70 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -100 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2800 -130 0 0 {name=l125 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 2800 -70 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -100 0 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2900 -130 0 0 {name=l127 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 2900 -70 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 3000 -130 0 0 {name=l129 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 3000 -70 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 -100 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 3100 -130 0 0 {name=l131 sig_type=std_logic lab=sharp3}
C {lab_pin.sym} 3100 -70 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -100 0 0 {name=C15 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 3200 -130 0 0 {name=l133 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3200 -70 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 -100 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 3300 -130 0 0 {name=l135 sig_type=std_logic lab=out}
C {lab_pin.sym} 3300 -70 0 0 {name=l136 sig_type=std_logic lab=vss}
