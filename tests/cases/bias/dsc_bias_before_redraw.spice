* Export of the bias schematic xschem/dsc_bias.sch before its redraw, made by make schematics, which runs
* xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N dsc_bias.spice xschem/dsc_bias.sch
* The sch_path comment that xschem writes on the first line, an absolute path of the working copy, is left out.
* The mirror devices were enlarged after the redraw to bring the bias current's mismatch inside its window
* (row bias_current_mc, see the section Mismatch of the guide Bias block). Their device lines here carry
* the new sizes, at the old W/L and in the old order: MP1, MP2, MPO1 24/24 um with MPO4 four of them, and
* MN1, MNO1 48/48 um with MN2 and MNO4 four of them. The arming devices were enlarged later for the start-up
* under mismatch (row bias_startup_mc, section Start-up under mismatch of the same guide), at the old W/L:
* MD1, MD2 and MND 0.6/20 um, MM 2/2 um and MA 1.2/8 um. The nets, ports and every other device are those of
* the export before the redraw.
.subckt dsc_bias VDD VSS IBP1 IBP4 IBN1 IBN4 VBP VBN VCP VCN
*.PININFO VDD:B VSS:B IBP1:O IBP4:O IBN1:O IBN4:O VBP:O VBN:O VCP:O VCN:O
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=24u l=24u ng=6 m=1
XMP2 NB VBP VDD VDD sg13_hv_pmos w=24u l=24u ng=6 m=1
XMP5 VCN VBP VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMP10 NV NV VDD VDD sg13_hv_pmos w=8u l=8u ng=2 m=1
XMP11 VCP VCP NV VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XMP4 VBN VCP NB VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMN4 VBP VCN NA VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMN2 NA VBN NR VSS sg13_hv_nmos w=192u l=48u ng=48 m=1
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=48u l=48u ng=12 m=1
XMN7 VCN VCN NW VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMN8 NW NW VSS VSS sg13_hv_nmos w=8u l=8u ng=2 m=1
XMN9 VCP VBN VSS VSS sg13_hv_nmos w=8u l=8u ng=2 m=1
XMR X VBP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMS1 VBN X VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMS2 VCN X VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMJ REF VSS REF VSS sg13_hv_nmos w=20u l=0.45u ng=20 m=1
XMD1 PD REF VDD VDD sg13_hv_pmos w=0.6u l=20u ng=1 m=1
XMD2 REF REF PD VDD sg13_hv_pmos w=0.6u l=20u ng=1 m=1
XMM ARM REF VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMND ARM ARM VSS VSS sg13_hv_nmos w=0.6u l=20u ng=1 m=1
XMA X ARM VSS VSS sg13_hv_nmos w=1.2u l=8u ng=1 m=1
XMPO1 NO1 VBP VDD VDD sg13_hv_pmos w=24u l=24u ng=6 m=1
XMPC1 IBP1 VCP NO1 VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMPO4 NO4 VBP VDD VDD sg13_hv_pmos w=96u l=24u ng=24 m=1
XMPC4 IBP4 VCP NO4 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMNO1 NN1 VBN VSS VSS sg13_hv_nmos w=48u l=48u ng=12 m=1
XMNC1 IBN1 VCN NN1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMNO4 NN4 VBN VSS VSS sg13_hv_nmos w=192u l=48u ng=48 m=1
XMNC4 IBN4 VCN NN4 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XR1 NR VSS VSS rhigh w=0.5e-6 l=99.73e-6 m=1 b=112
.ends
