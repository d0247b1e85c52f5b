v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cells/modulator.sym} 0 0 0 0 {name=xmod}
N -210 -120 -170 -120 {lab=inp}
C {lab_pin.sym} -210 -120 0 0 {name=l1 sig_type=std_logic lab=inp}
N -210 -100 -170 -100 {lab=inn}
C {lab_pin.sym} -210 -100 0 0 {name=l2 sig_type=std_logic lab=inn}
N -210 -60 -170 -60 {lab=vrefp}
C {lab_pin.sym} -210 -60 0 0 {name=l3 sig_type=std_logic lab=vrefp}
N -210 -40 -170 -40 {lab=vrefn}
C {lab_pin.sym} -210 -40 0 0 {name=l4 sig_type=std_logic lab=vrefn}
N -210 0 -170 0 {lab=clk}
C {lab_pin.sym} -210 0 0 0 {name=l5 sig_type=std_logic lab=clk}
N -210 40 -170 40 {lab=trim3}
C {lab_pin.sym} -210 40 0 0 {name=l6 sig_type=std_logic lab=trim3}
N -210 60 -170 60 {lab=trim2}
C {lab_pin.sym} -210 60 0 0 {name=l7 sig_type=std_logic lab=trim2}
N -210 80 -170 80 {lab=trim1}
C {lab_pin.sym} -210 80 0 0 {name=l8 sig_type=std_logic lab=trim1}
N -210 100 -170 100 {lab=trim0}
C {lab_pin.sym} -210 100 0 0 {name=l9 sig_type=std_logic lab=trim0}
N 170 0 210 0 {lab=dout}
C {lab_pin.sym} 210 0 0 1 {name=l10 sig_type=std_logic lab=dout}
N 170 40 210 40 {lab=rtest_a}
C {lab_pin.sym} 210 40 0 1 {name=l11 sig_type=std_logic lab=rtest_a}
N 170 60 210 60 {lab=rtest_b}
C {lab_pin.sym} 210 60 0 1 {name=l12 sig_type=std_logic lab=rtest_b}
N 170 80 210 80 {lab=ctest_a}
C {lab_pin.sym} 210 80 0 1 {name=l13 sig_type=std_logic lab=ctest_a}
N 170 100 210 100 {lab=ctest_b}
C {lab_pin.sym} 210 100 0 1 {name=l14 sig_type=std_logic lab=ctest_b}
N 0 -220 0 -180 {lab=vdd}
C {lab_pin.sym} 0 -220 3 1 {name=l15 sig_type=std_logic lab=vdd}
N 0 160 0 200 {lab=vss}
C {lab_pin.sym} 0 200 1 1 {name=l16 sig_type=std_logic lab=vss}
C {vsource.sym} -900 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -900 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {gnd.sym} -900 -270 0 0 {name=l18 lab=0}
C {vsource.sym} -780 -300 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -780 -330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {gnd.sym} -780 -270 0 0 {name=l20 lab=0}
C {vsource.sym} -660 -300 0 0 {name=Vrefp value="\{vrefp\}" savecurrent=false}
C {lab_pin.sym} -660 -330 0 0 {name=l21 sig_type=std_logic lab=vrefp}
C {gnd.sym} -660 -270 0 0 {name=l22 lab=0}
C {vsource.sym} -540 -300 0 0 {name=Vrefn value="\{vrefn\}" savecurrent=false}
C {lab_pin.sym} -540 -330 0 0 {name=l23 sig_type=std_logic lab=vrefn}
C {gnd.sym} -540 -270 0 0 {name=l24 lab=0}
C {vsource.sym} -900 -60 0 0 {name=Vsigp value="sin(\{vcm\} \{amp\} \{fin\})" savecurrent=false}
C {lab_pin.sym} -900 -90 0 0 {name=l25 sig_type=std_logic lab=srcp}
C {gnd.sym} -900 -30 0 0 {name=l26 lab=0}
C {res.sym} -900 -160 0 0 {name=Rsrcp value=100 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -900 -190 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} -900 -130 0 0 {name=l28 sig_type=std_logic lab=srcp}
C {vsource.sym} -780 -60 0 0 {name=Vsign value="sin(\{vcm\} \{-amp\} \{fin\})" savecurrent=false}
C {lab_pin.sym} -780 -90 0 0 {name=l29 sig_type=std_logic lab=srcn}
C {gnd.sym} -780 -30 0 0 {name=l30 lab=0}
C {res.sym} -780 -160 0 0 {name=Rsrcn value=100 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -780 -190 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} -780 -130 0 0 {name=l32 sig_type=std_logic lab=srcn}
C {vsource.sym} -660 -60 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tclk/2\} 100p 100p \{tclk/2-100p\} \{tclk\})" savecurrent=false}
C {lab_pin.sym} -660 -90 0 0 {name=l33 sig_type=std_logic lab=clksrc}
C {gnd.sym} -660 -30 0 0 {name=l34 lab=0}
C {res.sym} -660 -160 0 0 {name=Rclk value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -660 -190 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} -660 -130 0 0 {name=l36 sig_type=std_logic lab=clksrc}
C {vsource.sym} -900 200 0 0 {name=Vtrim0 value="\{vdd*trim_b0\}" savecurrent=false}
C {lab_pin.sym} -900 170 0 0 {name=l37 sig_type=std_logic lab=trim0}
C {gnd.sym} -900 230 0 0 {name=l38 lab=0}
C {vsource.sym} -780 200 0 0 {name=Vtrim1 value="\{vdd*trim_b1\}" savecurrent=false}
C {lab_pin.sym} -780 170 0 0 {name=l39 sig_type=std_logic lab=trim1}
C {gnd.sym} -780 230 0 0 {name=l40 lab=0}
C {vsource.sym} -660 200 0 0 {name=Vtrim2 value="\{vdd*trim_b2\}" savecurrent=false}
C {lab_pin.sym} -660 170 0 0 {name=l41 sig_type=std_logic lab=trim2}
C {gnd.sym} -660 230 0 0 {name=l42 lab=0}
C {vsource.sym} -540 200 0 0 {name=Vtrim3 value="\{vdd*trim_b3\}" savecurrent=false}
C {lab_pin.sym} -540 170 0 0 {name=l43 sig_type=std_logic lab=trim3}
C {gnd.sym} -540 230 0 0 {name=l44 lab=0}
C {vsource.sym} 400 -60 0 0 {name=Vrtest value="1" savecurrent=false}
C {lab_pin.sym} 400 -90 0 0 {name=l45 sig_type=std_logic lab=rtest_a}
C {gnd.sym} 400 -30 0 0 {name=l46 lab=0}
C {vsource.sym} 520 -60 0 0 {name=Vrtest_return value="0" savecurrent=false}
C {lab_pin.sym} 520 -90 0 0 {name=l47 sig_type=std_logic lab=rtest_b}
C {gnd.sym} 520 -30 0 0 {name=l48 lab=0}
C {vsource.sym} 400 200 0 0 {name=Vctest value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 400 170 0 0 {name=l49 sig_type=std_logic lab=ctest_a}
C {gnd.sym} 400 230 0 0 {name=l50 lab=0}
C {vsource.sym} 520 200 0 0 {name=Vctest_return value="0" savecurrent=false}
C {lab_pin.sym} 520 170 0 0 {name=l51 sig_type=std_logic lab=ctest_b}
C {gnd.sym} 520 230 0 0 {name=l52 lab=0}
C {capa.sym} 640 -60 0 0 {name=Cdout m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 -90 0 0 {name=l53 sig_type=std_logic lab=dout}
C {gnd.sym} 640 -30 0 0 {name=l54 lab=0}
C {code_shown.sym} 300 -420 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [abs_sym_path cells/bias.spice]
.include [abs_sym_path cells/loop_filter.spice]
.include [abs_sym_path cells/comparator.spice]
.include [abs_sym_path cells/sr_latch.spice]
.include [abs_sym_path cells/retime.spice]
.include [abs_sym_path cells/dac_driver.spice]
.include [abs_sym_path cells/dac_switch.spice]
.include [abs_sym_path cells/dac_resistor.spice]
.include [abs_sym_path cells/trim_replica.spice]
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9
.param fs=50e6 tclk=\{1/fs\} fin=\{fs/1024*3\} amp=\{0.5*0.70795*(vrefp-vrefn)\}
.param trimcode=6
.param trim_b0=\{trimcode-2*floor(trimcode/2)\}
.param trim_b1=\{floor(trimcode/2)-2*floor(trimcode/4)\}
.param trim_b2=\{floor(trimcode/4)-2*floor(trimcode/8)\}
.param trim_b3=\{floor(trimcode/8)\}
.option reltol=1e-4
.save v(clk) v(dout) v(inp) v(inn) i(Vdd)
.tran 50p 2u
)"}
