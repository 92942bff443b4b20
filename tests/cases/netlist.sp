* Two cells, each with the parasitic subcircuits it calls

.subckt PM_INVx1_ASAP7_75t_R%A vss 2 1
c1 1 vss 0.00103f $X=0.081 $Y=0.135
r1 2 1 10.5 $w=2e-08 $layer=Gate_1
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_A_1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_A_1 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.189
x_PM_INVx1_ASAP7_75t_R%A vss A N_A_1 PM_INVx1_ASAP7_75t_R%A
.ends

.subckt PM_NOR2xp33_ASAP7_75t_R%A vss 3 1
c1 1 vss 0.00215f $X=0.081 $Y=0.135
r1 3 1 12.5 $w=2.1e-08 $l=4.9e-08 $layer=Gate_1
.ends

.subckt PM_NOR2xp33_ASAP7_75t_R%B vss 3 1
c1 1 vss 0.00187f $X=0.135 $Y=0.135
r1 3 1 11.25 $w=2.1e-08 $l=4.9e-08 $layer=Gate_1
.ends

.subckt PM_NOR2xp33_ASAP7_75t_R%SPARE vss 2 1
r1 2 1 1.0
.ends

.subckt NOR2xp33_ASAP7_75t_R VSS VDD A B Y
*
* A A
* B B
*
m0 Y N_A_1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_B_1 VSS VSS nmos_rvt W=8.1e-08 L=2e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d N_A_1 VDD VDD pmos_rvt L=2e-08 w=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M3 Y N_B_1 N_M2_d VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_NOR2xp33_ASAP7_75t_R%A vss A N_A_1
+ PM_NOR2xp33_ASAP7_75t_R%A
x_PM_NOR2xp33_ASAP7_75t_R%B vss B N_B_1 PM_NOR2xp33_ASAP7_75t_R%B
cc_1 N_A_1 N_B_1 0.0015f $X=0.108 $Y=0.135
.ends
