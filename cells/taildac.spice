.subckt taildac dp dn polep polen vdd vss amp0 amp1 amp2 amp3 amp4 amp5 ibias

* REFERENCE
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=21 ; 20 uA diode of the array's own units, 0.95 uA each

* BINARY CELLS
* Each cell has two half sources. A cell that is not enabled sends half a to polep and half b to polen,
* so the pole common mode is the same at every amplitude code. Each half source only ever
* reaches one pole node at a time, so no switch pair bridges polep and polen.
xmsrc0a src0a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; half of the LSB, 1.9 uA per cell and 120 uA at full code
xmsteerp0a polep gate_p0a src0a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on when dp is high or the cell is off
xmsteern0a polen gate_n0a src0a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc0b src0b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsteerp0b polep gate_p0b src0b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern0b polen gate_n0b src0b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel0 amp0 dp dn gate_p0a gate_n0a gate_p0b gate_n0b vdd vss taildac_select
xmsrc1a src1a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 ; 2x the LSB half
xmsteerp1a polep gate_p1a src1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern1a polen gate_n1a src1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc1b src1b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xmsteerp1b polep gate_p1b src1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern1b polen gate_n1b src1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1 amp1 dp dn gate_p1a gate_n1a gate_p1b gate_n1b vdd vss taildac_select
xmsrc2a src2a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 ; 4x the LSB half
xmsteerp2a polep gate_p2a src2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern2a polen gate_n2a src2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc2b src2b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xmsteerp2b polep gate_p2b src2b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern2b polen gate_n2b src2b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2 amp2 dp dn gate_p2a gate_n2a gate_p2b gate_n2b vdd vss taildac_select
xmsrc3a src3a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 ; 8x the LSB half
xmsteerp3a polep gate_p3a src3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern3a polen gate_n3a src3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3b src3b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
xmsteerp3b polep gate_p3b src3b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern3b polen gate_n3b src3b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3 amp3 dp dn gate_p3a gate_n3a gate_p3b gate_n3b vdd vss taildac_select
xmsrc4a src4a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 ; 16x the LSB half
xmsteerp4a polep gate_p4a src4a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern4a polen gate_n4a src4a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4b src4b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xmsteerp4b polep gate_p4b src4b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern4b polen gate_n4b src4b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4 amp4 dp dn gate_p4a gate_n4a gate_p4b gate_n4b vdd vss taildac_select
xmsrc5a src5a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 ; 32x the LSB half
xmsteerp5a polep gate_p5a src5a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern5a polen gate_n5a src5a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc5b src5b ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
xmsteerp5b polep gate_p5b src5b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsteern5b polen gate_n5b src5b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5 amp5 dp dn gate_p5a gate_n5a gate_p5b gate_n5b vdd vss taildac_select
.ends taildac

* Enabled: both halves follow dp. Disabled: half a held on polep, half b held on polen.
* The gates are drawn as the kit's sky130_fd_sc_hd cells (inv_1, nor2_1, nand2_1), so every device and
* its series order is the kit cell's. Junction areas are Magic's extraction of the kit's cell layouts.
.subckt taildac_select amp dp dn gate_pa gate_na gate_pb gate_nb vdd vss
xminvp amp_b amp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
xminvn amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82
xnorpa amp_b dp gate_pa vdd vss taildac_nor2
xnandna amp dn gate_na vdd vss taildac_nand2
xnornb amp_b dn gate_nb vdd vss taildac_nor2
xnandpb amp dp gate_pb vdd vss taildac_nand2
.ends taildac_select

.subckt taildac_nor2 a b y vdd vss
xmpa stack a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.105 as=0.26 pd=1.21 ps=2.52
xmpb y b stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.26 as=0.105 pd=2.52 ps=1.21
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.08775 as=0.169 pd=0.92 ps=1.82
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.08775 as=0.169 pd=0.92 ps=1.82
.ends taildac_nor2

.subckt taildac_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.135 as=0.26 pd=1.27 ps=2.52
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.135 as=0.26 pd=1.27 ps=2.52
xmna y a stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.169 as=0.08775 pd=1.82 ps=0.92
xmnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.08775 as=0.169 pd=0.92 ps=1.82
.ends taildac_nand2
