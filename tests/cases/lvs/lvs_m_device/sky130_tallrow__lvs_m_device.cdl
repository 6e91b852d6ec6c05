* lvs_m_device: bad input, M devices with short model names (Magic extracts X + full names)
.SUBCKT sky130_tallrow__lvs_m_device A Y VGND VNB VPB VPWR
MMN Y A VGND VNB nfet_01v8 w=0.42 l=0.15
MMP Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS
