v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -440 0 0 {name=p3 lab=va}
C {ipin.sym} 0 -410 0 0 {name=p4 lab=in}
C {opin.sym} 0 -380 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak pull-up puts the in_b trip point low, so M3 and M4 are never on together}
C {lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=va}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* strong long-L NMOS for the low trip point}
C {lab_pin.sym} 120 70 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 80 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* must outpull the tail limiter at va = 0.22 V, fast hot; long L has the lowest threshold}
C {lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* matches M3}
C {lab_pin.sym} 520 70 0 1 {name=l13 sig_type=std_logic lab=latch}
C {lab_pin.sym} 480 100 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 520 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* cross-coupled pair, small gates keep the switched charge low}
C {lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=latch}
C {lab_pin.sym} 320 -70 0 1 {name=l19 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* cross-coupled pair}
C {lab_pin.sym} 520 -130 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 -100 0 0 {name=l22 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 -70 0 1 {name=l23 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter, six in series, gate at va so the latch current tracks the input drive}
C {lab_pin.sym} 420 -830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l26 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -770 0 1 {name=l27 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 420 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 420 -730 0 1 {name=l29 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 380 -700 0 0 {name=l30 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -670 0 1 {name=l31 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 420 -700 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 420 -630 0 1 {name=l33 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 380 -600 0 0 {name=l34 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -570 0 1 {name=l35 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 420 -600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 420 -530 0 1 {name=l37 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 380 -500 0 0 {name=l38 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -470 0 1 {name=l39 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 420 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 420 -430 0 1 {name=l41 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 380 -400 0 0 {name=l42 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -370 0 1 {name=l43 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 420 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tail limiter}
C {lab_pin.sym} 420 -330 0 1 {name=l45 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 380 -300 0 0 {name=l46 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 -270 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* starves the first inverter, whose input edge is hundreds of ns long}
C {lab_pin.sym} 720 -230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l50 sig_type=std_logic lab=va}
C {lab_pin.sym} 720 -170 0 1 {name=l51 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 720 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* minimum gate on the slow latch node}
C {lab_pin.sym} 720 -130 0 1 {name=l53 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 680 -100 0 0 {name=l54 sig_type=std_logic lab=latch}
C {lab_pin.sym} 720 -70 0 1 {name=l55 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 720 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* minimum gate on the slow latch node}
C {lab_pin.sym} 720 70 0 1 {name=l57 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 680 100 0 0 {name=l58 sig_type=std_logic lab=latch}
C {lab_pin.sym} 720 130 0 1 {name=l59 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 720 100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* starves the first inverter}
C {lab_pin.sym} 720 170 0 1 {name=l61 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 680 200 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* output inverter, minimum size, drives one buffer input}
C {lab_pin.sym} 920 -130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l66 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 920 -70 0 1 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* output inverter}
C {lab_pin.sym} 920 70 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l70 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 920 130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1100 -130 0 0 {name=l73 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1100 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1200 -130 0 0 {name=l75 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1200 -70 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1300 -130 0 0 {name=l77 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1300 -70 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1400 -130 0 0 {name=l200 sig_type=std_logic lab=limit1}
C {lab_pin.sym} 1400 -70 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1500 -130 0 0 {name=l202 sig_type=std_logic lab=limit2}
C {lab_pin.sym} 1500 -70 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1600 -130 0 0 {name=l204 sig_type=std_logic lab=limit3}
C {lab_pin.sym} 1600 -70 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1700 -130 0 0 {name=l206 sig_type=std_logic lab=limit4}
C {lab_pin.sym} 1700 -70 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1800 -130 0 0 {name=l208 sig_type=std_logic lab=limit5}
C {lab_pin.sym} 1800 -70 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 1900 -130 0 0 {name=l210 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 -70 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2000 -130 0 0 {name=l212 sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 2000 -70 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2100 -130 0 0 {name=l214 sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 2100 -70 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2200 -130 0 0 {name=l216 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 2200 -70 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -100 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X
* estimated wire load}
C {lab_pin.sym} 2300 -130 0 0 {name=l218 sig_type=std_logic lab=out}
C {lab_pin.sym} 2300 -70 0 0 {name=l219 sig_type=std_logic lab=vss}
