* bitstream buffer
.subckt bitstream_buffer B BS VDDD VSS

* take the bit onto the digital supply with a small load on B
XMP1 BN B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMN1 BN B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* drive the 100 fF pin
XMP2 BS BN VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u
XMN2 BS BN VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends bitstream_buffer
