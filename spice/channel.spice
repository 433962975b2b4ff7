* bulroic channel: analog blocks, level shifters and bias, wired as one subcircuit

.subckt channel AVDD DVDD VSS IBIAS IN VREF_INT VREF_CDS VRAMP0 VPOS VCAL
+ RST S1 SIN CAN RRST AZ CLR STROBE CFEN0 CFEN1 CFEN2 CDSEN0 CDSEN1 CDSEN2 LPF1 LPF0
+ LPFT2 LPFT1 LPFT0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COMP

* bias
xbias AVDD VSS IBIAS IBINT IBCDS IBRAMP IBCMP bias

* phases and strobe, kit buffers then fast shifters to AVDD
xbrst    RST_D    RST    DVDD VSS sg13g2_buf_2
xbs1     S1_D     S1     DVDD VSS sg13g2_buf_2
xbsin    SIN_D    SIN    DVDD VSS sg13g2_buf_2
xbcan    CAN_D    CAN    DVDD VSS sg13g2_buf_2
xbrrst   RRST_D   RRST   DVDD VSS sg13g2_buf_2
xbaz     AZ_D     AZ     DVDD VSS sg13g2_buf_2
xbclr    CLR_D    CLR    DVDD VSS sg13g2_buf_2
xbstrobe STROBE_D STROBE DVDD VSS sg13g2_buf_2

xlsrst    AVDD VSS DVDD RST_D    RST_H    RSTB_H    ls_up
xlss1     AVDD VSS DVDD S1_D     S1_H     S1B_H     ls_up
xlssin    AVDD VSS DVDD SIN_D    SIN_H    SINB_H    ls_up
xlscan    AVDD VSS DVDD CAN_D    CAN_H    CANB_H    ls_up
xlsrrst   AVDD VSS DVDD RRST_D   RRST_H   RRSTB_H   ls_up
xlsaz     AVDD VSS DVDD AZ_D     AZ_H     AZB_H     ls_up
xlsclr    AVDD VSS DVDD CLR_D    CLR_H    CLRB_H    ls_up
xlsstrobe AVDD VSS DVDD STROBE_D CLK_H    CLKB_H    ls_up

* configuration bits, set before START and static through the line, from their pins
xlscf0    AVDD VSS DVDD CFEN0    CFEN0_H  CFEN0B_H  ls_static
xlscf1    AVDD VSS DVDD CFEN1    CFEN1_H  CFEN1B_H  ls_static
xlscf2    AVDD VSS DVDD CFEN2    CFEN2_H  CFEN2B_H  ls_static
xlscd0    AVDD VSS DVDD CDSEN0   CDSEN0_H CDSEN0B_H ls_static
xlscd1    AVDD VSS DVDD CDSEN1   CDSEN1_H CDSEN1B_H ls_static
xlscd2    AVDD VSS DVDD CDSEN2   CDSEN2_H CDSEN2B_H ls_static
xlslpf0   AVDD VSS DVDD LPF0     LPF0_H   LPF0B_H   ls_static
xlslpf1   AVDD VSS DVDD LPF1     LPF1_H   LPF1B_H   ls_static
xlslpft0  AVDD VSS DVDD LPFT0    LPFT0_H  LPFT0B_H  ls_static
xlslpft1  AVDD VSS DVDD LPFT1    LPFT1_H  LPFT1B_H  ls_static
xlslpft2  AVDD VSS DVDD LPFT2    LPFT2_H  LPFT2B_H  ls_static
xlst0     AVDD VSS DVDD TRIM0    TRIM0_H  TRIM0B_H  ls_static
xlst1     AVDD VSS DVDD TRIM1    TRIM1_H  TRIM1B_H  ls_static
xlst2     AVDD VSS DVDD TRIM2    TRIM2_H  TRIM2B_H  ls_static
xlst3     AVDD VSS DVDD TRIM3    TRIM3_H  TRIM3B_H  ls_static
xlst4     AVDD VSS DVDD TRIM4    TRIM4_H  TRIM4B_H  ls_static

* front end
xint AVDD VSS IN OUT OUT VREF_INT IBINT RST_H RSTB_H CFEN0_H CFEN1_H CFEN2_H
+ CAN_H CANB_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H VPOS VCAL integrator
* the lpf capacitor is preset to VREF_INT in reset
xlpf AVDD VSS OUT VLPF VREF_INT RST_H RSTB_H LPF0_H LPF0B_H LPF1_H LPF1B_H
+ LPFT0_H LPFT0B_H LPFT1_H LPFT1B_H LPFT2_H LPFT2B_H lpf
xcds AVDD VSS VLPF VCDS VCDS SUM VREF_CDS IBCDS S1_H S1B_H SIN_H SINB_H
+ CDSEN0_H CDSEN1_H CDSEN2_H cds

* converter
xramp AVDD VSS VRAMP IBRAMP RRST_H RRSTB_H VRAMP0 ramp
xcmp AVDD VSS VCDS VRAMP AZ_H AZB_H CLK_H CLKB_H CLR_H IBCMP DVDD COMP comparator

* estimated routing between blocks
xwout  OUT   VSS cparasitic c=15f
xwlpf  VLPF  VSS cparasitic c=10f
xwcds  VCDS  VSS cparasitic c=15f
xwramp VRAMP VSS cparasitic c=15f

.ends channel
