* Kit device lines
* DFFASRHQNx1_ASAP7_75t_R of the kit's R netlist, after the Makefile's sed (M to N, W dropped)
.subckt kit_lines VSS VDD CLK D RESETN SETN QN
NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.027
NM1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.125 $Y=0.027
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.287 $Y=0.027
NM3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt L=2e-08 nfin=3 $X=0.395 $Y=0.027
NM4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.449 $Y=0.027
NM5 N_M5_d N_M5_g N_M5_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.557 $Y=0.027
NM6 VSS N_M6_g N_M6_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.611 $Y=0.027
NM7 N_M7_d N_M7_g VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.665 $Y=0.027
NM8 N_M8_d N_M8_g N_M8_s VSS nmos_rvt L=2e-08 nfin=2 $X=0.719 $Y=0.027
NM9 N_M9_d N_M9_g N_M9_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.827 $Y=0.027
NM10 N_M10_d N_M10_g N_M10_s VSS nmos_rvt L=2e-08 nfin=2 $X=0.881
+ $Y=0.027
NM11 N_M11_d N_M11_g N_M11_s VSS nmos_rvt L=2e-08 nfin=2 $X=0.935
+ $Y=0.027
.ends
