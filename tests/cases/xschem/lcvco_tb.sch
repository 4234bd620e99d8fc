v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lcvco at code 7 and VTUNE 0.6 V, kicked as EN rises} 120 -560 0 0 0.4 0.4 {}
T {The symbol includes the block's netlist. The corner models and the spiral model
are added after the title line when the deck is run.} 0 420 0 0 0.3 0.3 {}
N 280 -350 240 -350 {lab=en}
N 280 -330 240 -330 {lab=vtune}
N 280 -310 240 -310 {lab=b0}
N 280 -290 240 -290 {lab=b1}
N 280 -270 240 -270 {lab=b2}
N 280 -250 240 -250 {lab=b3}
N 520 -310 560 -310 {lab=outp}
N 520 -290 560 -290 {lab=outn}
N 400 -400 400 -440 {lab=vdd}
N 400 -200 400 -160 {lab=vss}
C {lcvco.sym} 400 -300 0 0 {name=x1}
C {lab_pin.sym} 240 -350 0 0 {name=p1 lab=en}
C {lab_pin.sym} 240 -330 0 0 {name=p2 lab=vtune}
C {lab_pin.sym} 240 -310 0 0 {name=p3 lab=b0}
C {lab_pin.sym} 240 -290 0 0 {name=p4 lab=b1}
C {lab_pin.sym} 240 -270 0 0 {name=p5 lab=b2}
C {lab_pin.sym} 240 -250 0 0 {name=p6 lab=b3}
C {lab_pin.sym} 560 -310 0 1 {name=p7 lab=outp}
C {lab_pin.sym} 560 -290 0 1 {name=p8 lab=outn}
C {lab_pin.sym} 400 -440 3 1 {name=p9 lab=vdd}
C {lab_pin.sym} 400 -160 1 0 {name=p10 lab=vss}
C {vsource.sym} 0 100 0 0 {name=VDD value=1.2 savecurrent=false}
C {lab_pin.sym} 0 70 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=p12 lab=0}
C {vsource.sym} 100 100 0 0 {name=VSS value=0 savecurrent=false}
C {lab_pin.sym} 100 70 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 100 130 0 0 {name=p14 lab=0}
C {vsource.sym} 200 100 0 0 {name=VTUNE value=0.6 savecurrent=false}
C {lab_pin.sym} 200 70 0 0 {name=p15 lab=vtune}
C {lab_pin.sym} 200 130 0 0 {name=p16 lab=0}
C {vsource.sym} 300 100 0 0 {name=VB0 value=1.2 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=p17 lab=b0}
C {lab_pin.sym} 300 130 0 0 {name=p18 lab=0}
C {vsource.sym} 400 100 0 0 {name=VB1 value=1.2 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=p19 lab=b1}
C {lab_pin.sym} 400 130 0 0 {name=p20 lab=0}
C {vsource.sym} 500 100 0 0 {name=VB2 value=1.2 savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=p21 lab=b2}
C {lab_pin.sym} 500 130 0 0 {name=p22 lab=0}
C {vsource.sym} 600 100 0 0 {name=VB3 value=0 savecurrent=false}
C {lab_pin.sym} 600 70 0 0 {name=p23 lab=b3}
C {lab_pin.sym} 600 130 0 0 {name=p24 lab=0}
C {vsource.sym} 700 100 0 0 {name=VEN value="pulse(0 1.2 1n 100p 100p 1 2)" savecurrent=false}
C {lab_pin.sym} 700 70 0 0 {name=p25 lab=en}
C {lab_pin.sym} 700 130 0 0 {name=p26 lab=0}
C {capa.sym} 680 -300 0 0 {name=CLP m=1 value=20f}
C {lab_pin.sym} 680 -330 0 0 {name=p27 lab=outp}
C {lab_pin.sym} 680 -270 0 0 {name=p28 lab=0}
C {capa.sym} 780 -300 0 0 {name=CLN m=1 value=20f}
C {lab_pin.sym} 780 -330 0 0 {name=p29 lab=outn}
C {lab_pin.sym} 780 -270 0 0 {name=p30 lab=0}
C {isource.sym} 880 -300 0 0 {name=IKICK value="pulse(0 10m 1.05n 10p 10p 80p 1)"}
C {lab_pin.sym} 880 -330 0 0 {name=p31 lab=outn}
C {lab_pin.sym} 880 -270 0 0 {name=p32 lab=outp}
C {code_shown.sym} 0 260 0 0 {name=s1 only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
tran 10p 35n 0 10p
wrdata wave.txt v(outp) v(outn) i(vdd) v(en)
quit
.endc"}
