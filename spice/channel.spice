* bulroic channel: analog blocks, level shifters and bias, wired as one subcircuit

.subckt channel AVDD DVDD VSS IBIAS IN VREF_INT VREF_CDS VRAMP0 VPOS VCAL
+ RST S1 SIN CAN RRST AZ CLR STROBE CFEN0 CFEN1 CFEN2 CDSEN0 CDSEN1 CDSEN2 LPF1 LPF0
+ LPFT2 LPFT1 LPFT0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COMP

* bias
xbias AVDD VSS IBIAS IBINT IBCDS IBRAMP IBCMP bias

* logic drivers, then shifters to AVDD
xbrst    RST_D    RST    DVDD VSS sg13g2_buf_2
xbs1     S1_D     S1     DVDD VSS sg13g2_buf_2
xbsin    SIN_D    SIN    DVDD VSS sg13g2_buf_2
xbcan    CAN_D    CAN    DVDD VSS sg13g2_buf_2
xbrrst   RRST_D   RRST   DVDD VSS sg13g2_buf_2
xbaz     AZ_D     AZ     DVDD VSS sg13g2_buf_2
xbclr    CLR_D    CLR    DVDD VSS sg13g2_buf_2
xbstrobe STROBE_D STROBE DVDD VSS sg13g2_buf_2
xbcf0    CFEN0_D  CFEN0  DVDD VSS sg13g2_buf_1
xbcf1    CFEN1_D  CFEN1  DVDD VSS sg13g2_buf_1
xbcf2    CFEN2_D  CFEN2  DVDD VSS sg13g2_buf_1
xbcd0    CDSEN0_D CDSEN0 DVDD VSS sg13g2_buf_1
xbcd1    CDSEN1_D CDSEN1 DVDD VSS sg13g2_buf_1
xbcd2    CDSEN2_D CDSEN2 DVDD VSS sg13g2_buf_1
xblpf0   LPF0_D   LPF0   DVDD VSS sg13g2_buf_1
xblpf1   LPF1_D   LPF1   DVDD VSS sg13g2_buf_1
xblpft0  LPFT0_D  LPFT0  DVDD VSS sg13g2_buf_1
xblpft1  LPFT1_D  LPFT1  DVDD VSS sg13g2_buf_1
xblpft2  LPFT2_D  LPFT2  DVDD VSS sg13g2_buf_1
xbt0     TRIM0_D  TRIM0  DVDD VSS sg13g2_buf_1
xbt1     TRIM1_D  TRIM1  DVDD VSS sg13g2_buf_1
xbt2     TRIM2_D  TRIM2  DVDD VSS sg13g2_buf_1
xbt3     TRIM3_D  TRIM3  DVDD VSS sg13g2_buf_1
xbt4     TRIM4_D  TRIM4  DVDD VSS sg13g2_buf_1

xlsrst    AVDD VSS DVDD RST_D    RST_H    RSTB_H    ls_up
xlss1     AVDD VSS DVDD S1_D     S1_H     S1B_H     ls_up
xlssin    AVDD VSS DVDD SIN_D    SIN_H    SINB_H    ls_up
xlscan    AVDD VSS DVDD CAN_D    CAN_H    CANB_H    ls_up
xlsrrst   AVDD VSS DVDD RRST_D   RRST_H   RRSTB_H   ls_up
xlsaz     AVDD VSS DVDD AZ_D     AZ_H     AZB_H     ls_up
xlsclr    AVDD VSS DVDD CLR_D    CLR_H    CLRB_H    ls_up
xlsstrobe AVDD VSS DVDD STROBE_D CLK_H    CLKB_H    ls_up
xlscf0    AVDD VSS DVDD CFEN0_D  CFEN0_H  CFEN0B_H  ls_up
xlscf1    AVDD VSS DVDD CFEN1_D  CFEN1_H  CFEN1B_H  ls_up
xlscf2    AVDD VSS DVDD CFEN2_D  CFEN2_H  CFEN2B_H  ls_up
xlscd0    AVDD VSS DVDD CDSEN0_D CDSEN0_H CDSEN0B_H ls_up
xlscd1    AVDD VSS DVDD CDSEN1_D CDSEN1_H CDSEN1B_H ls_up
xlscd2    AVDD VSS DVDD CDSEN2_D CDSEN2_H CDSEN2B_H ls_up
xlslpf0   AVDD VSS DVDD LPF0_D   LPF0_H   LPF0B_H   ls_up
xlslpf1   AVDD VSS DVDD LPF1_D   LPF1_H   LPF1B_H   ls_up
xlslpft0  AVDD VSS DVDD LPFT0_D  LPFT0_H  LPFT0B_H  ls_up
xlslpft1  AVDD VSS DVDD LPFT1_D  LPFT1_H  LPFT1B_H  ls_up
xlslpft2  AVDD VSS DVDD LPFT2_D  LPFT2_H  LPFT2B_H  ls_up
xlst0     AVDD VSS DVDD TRIM0_D  TRIM0_H  TRIM0B_H  ls_up
xlst1     AVDD VSS DVDD TRIM1_D  TRIM1_H  TRIM1B_H  ls_up
xlst2     AVDD VSS DVDD TRIM2_D  TRIM2_H  TRIM2B_H  ls_up
xlst3     AVDD VSS DVDD TRIM3_D  TRIM3_H  TRIM3B_H  ls_up
xlst4     AVDD VSS DVDD TRIM4_D  TRIM4_H  TRIM4B_H  ls_up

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
