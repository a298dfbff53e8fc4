# sky130_fd_io__top_gpiov2 at tt

This report comes from imprint-pins run configs/gpiov2_tt.toml (run gpiov2_tt).

Run gpiov2_tt took 11,136 s of wall time and 80,167 s of ngspice CPU time.

Verdict: withheld (bench gate missed: PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] rise at tt: cr off by -24.047 fF (-84.13%), allowed 5.000 fF; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of PAD_A_NOESD_H (smallest C1 (rise), 4,096 combinations) differ in C1 on the rise edge by 1.28%, over 0.5%: 375.4 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 370.6 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0] of PAD_A_NOESD_H (largest C (fall), 4,096 combinations) is not checked: not compared, because none of its other 4,095 combinations is left undriven by the pad; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of PAD_A_NOESD_H (smallest C1 (fall), 4,096 combinations) differ in C1 on the rise edge by 1.28%, over 0.5%: 377.9 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 373.1 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0] of ENABLE_INP_H (largest group 1, 537,001,984 combinations) is not checked: not compared, because the group's own run failed; the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0] of ENABLE_H (largest group 3, 131,072 combinations) is not checked: not compared, because the group's own run failed; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of PAD (smallest C (rise), 4,096 combinations) differ in C1 on the rise edge by 1.28%, over 0.5%: 375.4 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 370.6 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of PAD (smallest C1 (rise), 4,096 combinations) differ in C1 on the rise edge by 1.28%, over 0.5%: 375.4 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 370.6 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0] of PAD (largest C (fall), 4,096 combinations) is not checked: not compared, because none of its other 4,095 combinations is left undriven by the pad; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of PAD (smallest C1 (fall), 4,096 combinations) differ in C1 on the rise edge by 1.28%, over 0.5%: 377.9 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 373.1 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_A (smallest C1 (fall), 4,096 combinations) differ in C1 on the rise edge by 6.92%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_A (smallest C (rise), smallest C1 (rise), 4,096 combinations) differ in C1 on the rise edge by 6.92%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_A (largest C (fall), 4,096 combinations) differ in C1 on the rise edge by 6.95%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_B (smallest C1 (fall), 4,096 combinations) differ in C1 on the rise edge by 6.92%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_B (smallest C (rise), smallest C1 (rise), 4,096 combinations) differ in C1 on the rise edge by 6.92%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; two members of the group [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] of AMUXBUS_B (largest C (fall), 4,096 combinations) differ in C1 on the rise edge by 6.96%, over 0.5%: 33.57 fF at [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] and 31.32 fF at [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0]; sampled, so no Liberty of it is written: PAD_A_NOESD_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_NOESD_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_NOESD_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_NOESD_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_1_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_1_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 33554432 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 134217728 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 32768 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8192 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 16777216 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 16777216 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4096 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 4096 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_0_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 8388608 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 8388608 combinations undecided after 40 operating points; PAD_A_ESD_0_H: one run stands for 8388608 combinations undecided after 40 operating points; ENABLE_VDDIO: one run stands for 65536 combinations undecided after 40 operating points; ENABLE_VDDIO: one run stands for 65536 combinations undecided after 40 operating points; ENABLE_VDDIO: one run stands for 268435456 combinations undecided after 40 operating points; ENABLE_VDDIO: one run stands for 268435456 combinations undecided after 40 operating points; PAD: one run stands for 33554432 combinations undecided after 40 operating points; PAD: one run stands for 33554432 combinations undecided after 40 operating points; PAD: one run stands for 33554432 combinations undecided after 40 operating points; PAD: one run stands for 33554432 combinations undecided after 40 operating points; PAD: one run stands for 134217728 combinations undecided after 40 operating points; PAD: one run stands for 134217728 combinations undecided after 40 operating points; PAD: one run stands for 134217728 combinations undecided after 40 operating points; PAD: one run stands for 32768 combinations undecided after 40 operating points; PAD: one run stands for 32768 combinations undecided after 40 operating points; PAD: one run stands for 32768 combinations undecided after 40 operating points; PAD: one run stands for 32768 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: 16777216 undecided combinations not measured, their sample being driven; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 16777216 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: 4096 undecided combinations not measured, their sample being driven; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 4096 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: 8388608 undecided combinations not measured, their sample being driven; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: 8388608 undecided combinations not measured, their sample being driven; PAD: 8388608 undecided combinations not measured, their sample being driven; PAD: 8388608 undecided combinations not measured, their sample being driven; PAD: 8388608 undecided combinations not measured, their sample being driven; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; PAD: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_A: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 33554432 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 134217728 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 32768 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8192 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 16777216 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 4096 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; AMUXBUS_B: one run stands for 8388608 combinations undecided after 40 operating points; 2 states of AMUXBUS_B fail the benches' own checks, the first: ngspice failed in /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__part362: doAnalyses: TRAN:  Timestep too small; time = 3.93333e-08, timestep = 1.25e-22: trouble with node "vi1_slow#branch"; 2 states of ENABLE_H fail the benches' own checks, the first: /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part199: transient reached its limit of 23000 time points at 1.15865e-06 s of 5e-05 s; 1 states of ENABLE_INP_H fail the benches' own checks, the first: /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part188: transient reached its limit of 23000 time points at 2.50305e-06 s of 5e-05 s; kit median error 62.9% at tt, over the specification's 25% for plain netlists), median error 62.86% against the specification's 25%.

## Written against shipped, CR beside C

A shipped value below the largest measured one is optimistic for max analysis, and one above the smallest is optimistic for min analysis.

Beneath the figures of each pin, a second table gives for each edge the state with the largest gap between CR and Cpred, and the state with the largest gap between the settled charge and C.

Each state names only the side inputs, and the levels latched before a hold (PORT@hold), that differ from the pad mode table's held levels given above the pin's tables. A state at every held level reads held levels. The groups file and results.csv give each state in full.

### AMUXBUS_A

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 149.3 | 41.83 | -71.98 | 41.82 (DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0, rise) | 41.83 | 41.83 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0, rise) | no | yes |
| fall_capacitance | 147.8 | 41.82 | -71.71 | 41.82 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDIO=0,HLD_H_N=0, fall) | 41.82 | 41.82 (DM[1]=1,OE_N=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | DM[2]=1,OE_N=0 | 29.54 | 30.46 | 41.83 | 41.83 | -29.37 | passed |
| rise | settled against C | DM[0]=0,OE_N=0 | 29.54 | 30.45 | 41.83 | 41.83 | -29.36 | passed |
| fall | CR against Cpred | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 29.73 | 29.25 | 41.82 | 41.82 | -28.91 | passed |
| fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=0 | 29.96 | 29.58 | 41.82 | 41.82 | -28.36 | passed |

### AMUXBUS_B

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 142.3 | 41.83 | -70.61 | 41.82 (DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0, rise) | 41.83 | 41.83 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0, rise) | no | yes |
| fall_capacitance | 141 | 41.82 | -70.34 | 41.82 (HLD_H_N=0,OE_N@hold=0, fall) | 41.82 | 41.82 (DM[1]=1,ENABLE_VDDIO=0,OE_N=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | 29.76 | 30.64 | 41.83 | 41.83 | -28.85 | passed |
| rise | settled against C | ENABLE_H=0 | 30.17 | 31.01 | 41.83 | 41.83 | -27.87 | passed |
| fall | CR against Cpred | DM[0]=0,DM[1]=1,OE_N=0 | 29.93 | 29.52 | 41.82 | 41.82 | -28.42 | passed |
| fall | settled against C | DM[2]=1,ENABLE_VDDIO=0 | 29.81 | 29.44 | 41.82 | 41.82 | -28.72 | passed |

### ANALOG_EN

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 33.15 | 4.989 | -84.95 | 4.989 (held levels, rise) | 4.989 | 4.989 (held levels, rise) | no | yes |
| fall_capacitance | 32.42 | 4.989 | -84.61 | 4.989 (held levels, fall) | 4.989 | 4.989 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 4.685 | 3.726 | 4.989 | 4.989 | -6.094 | passed |
| rise | settled against C | held levels | 4.685 | 3.726 | 4.989 | 4.989 | -6.094 | passed |
| fall | CR against Cpred | held levels | 3.836 | 3.618 | 4.989 | 4.989 | -23.1 | passed |
| fall | settled against C | held levels | 3.836 | 3.618 | 4.989 | 4.989 | -23.1 | passed |

### ANALOG_POL

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 17.76 | 2.35 | -86.77 | 2.35 (held levels, rise) | 2.35 | 2.35 (held levels, rise) | no | yes |
| fall_capacitance | 17.59 | 2.35 | -86.64 | 2.35 (held levels, fall) | 2.35 | 2.35 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 2.063 | 2.092 | 2.35 | 2.351 | -12.25 | passed |
| rise | settled against C | held levels | 2.063 | 2.092 | 2.35 | 2.351 | -12.25 | passed |
| fall | CR against Cpred | held levels | 1.881 | 1.504 | 2.35 | 2.35 | -19.98 | passed |
| fall | settled against C | held levels | 1.881 | 1.504 | 2.35 | 2.35 | -19.98 | passed |

### ANALOG_SEL

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 16.84 | 2.35 | -86.04 | 2.35 (held levels, rise) | 2.35 | 2.35 (held levels, rise) | no | yes |
| fall_capacitance | 16.68 | 2.35 | -85.91 | 2.35 (held levels, fall) | 2.35 | 2.35 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 2.05 | 2.11 | 2.35 | 2.35 | -12.8 | passed |
| rise | settled against C | held levels | 2.05 | 2.11 | 2.35 | 2.35 | -12.8 | passed |
| fall | CR against Cpred | held levels | 1.883 | 1.417 | 2.35 | 2.35 | -19.88 | passed |
| fall | settled against C | held levels | 1.883 | 1.417 | 2.35 | 2.35 | -19.88 | passed |

### DM[0]

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.515 | 3.641 | -44.12 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 6.147 | 3.641 | -40.77 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.285 | 3.354 | 3.641 | 3.641 | -9.757 | passed |
| rise | settled against C | held levels | 3.285 | 3.354 | 3.641 | 3.641 | -9.757 | passed |
| fall | CR against Cpred | held levels | 3.087 | 3.068 | 3.641 | 3.641 | -15.2 | passed |
| fall | settled against C | held levels | 3.087 | 3.068 | 3.641 | 3.641 | -15.2 | passed |

### DM[1]

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 4.835 | 3.641 | -24.7 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 4.514 | 3.641 | -19.35 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.304 | 3.516 | 3.641 | 3.641 | -9.235 | passed |
| rise | settled against C | held levels | 3.304 | 3.516 | 3.641 | 3.641 | -9.235 | passed |
| fall | CR against Cpred | held levels | 3.099 | 3.11 | 3.641 | 3.641 | -14.86 | passed |
| fall | settled against C | held levels | 3.099 | 3.11 | 3.641 | 3.641 | -14.86 | passed |

### DM[2]

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.624 | 3.641 | -45.04 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 6.255 | 3.641 | -41.8 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.283 | 3.343 | 3.641 | 3.641 | -9.821 | passed |
| rise | settled against C | held levels | 3.283 | 3.343 | 3.641 | 3.641 | -9.821 | passed |
| fall | CR against Cpred | held levels | 3.086 | 3.066 | 3.641 | 3.641 | -15.23 | passed |
| fall | settled against C | held levels | 3.086 | 3.066 | 3.641 | 3.641 | -15.23 | passed |

### ENABLE_H

Held levels: ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 19.11 | 14.72 | -22.96 | 12.23 (ENABLE_INP_H=1,HLD_H_N=0, rise) | 13.48 | 14.72 (HLD_H_N=0, rise) | no | yes |
| fall_capacitance | 17.26 | 14.72 | -14.75 | 12.23 (ENABLE_INP_H=1,HLD_H_N=0, fall) | 13.47 | 14.72 (HLD_H_N=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | HLD_H_N=0 | 14.19 | 13.97 | 14.72 | 14.75 | -3.609 | passed |
| rise | settled against C | ENABLE_INP_H=1,HLD_H_N=0 | 11.99 | 11.87 | 12.23 | 12.14 | -1.996 | passed |
| fall | CR against Cpred | ENABLE_INP_H=1,HLD_H_N=0 | 10.8 | 10.68 | 12.23 | 12.12 | -11.7 | passed |
| fall | settled against C | ENABLE_INP_H=1,HLD_H_N=0 | 10.8 | 10.68 | 12.23 | 12.12 | -11.7 | passed |

### ENABLE_INP_H

Held levels: ENABLE_H=1, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 12.6 | 8.228 | -34.71 | 8.228 (held levels, rise) | 8.228 | 8.228 (held levels, rise) | no | yes |
| fall_capacitance | 12.01 | 8.23 | -31.45 | 8.23 (held levels, fall) | 8.23 | 8.23 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 9.072 | 8.91 | 8.228 | 8.244 | 10.26 | passed |
| rise | settled against C | held levels | 9.072 | 8.91 | 8.228 | 8.244 | 10.26 | passed |
| fall | CR against Cpred | held levels | 7.009 | 7.051 | 8.23 | 8.243 | -14.84 | passed |
| fall | settled against C | held levels | 7.009 | 7.051 | 8.23 | 8.243 | -14.84 | passed |

### ENABLE_VDDA_H

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 33.09 | 12.01 | -63.72 | 11.38 (ENABLE_H=0, rise) | 11.38 | 12.01 (ANALOG_EN=1, rise) | no | yes |
| fall_capacitance | 32.93 | 12.01 | -63.53 | 11.38 (ENABLE_H=0, fall) | 11.38 | 12.01 (ANALOG_EN=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=1 | 9.929 | 9.503 | 12.01 | 12.03 | -17.31 | passed |
| rise | settled against C | ANALOG_EN=1 | 9.929 | 9.503 | 12.01 | 12.03 | -17.31 | passed |
| fall | CR against Cpred | ENABLE_H=0 | 9.907 | 9.521 | 11.38 | 11.38 | -12.91 | passed |
| fall | settled against C | ANALOG_EN=1 | 9.906 | 9.615 | 12.01 | 12.03 | -17.5 | passed |

### ENABLE_VDDIO

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 52.52 | 8.538 | -83.75 | 7.867 (INP_DIS=1, rise) | 8.37 | 8.538 (DM[1]=1, rise) | no | yes |
| fall_capacitance | 51.41 | 8.537 | -83.39 | 7.85 (ENABLE_H=0,HLD_H_N=0, fall) | 8.359 | 8.537 (DM[1]=1,IB_MODE_SEL=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | HLD_H_N=0 | 8.362 | 8.115 | 8.538 | 8.58 | -2.06 | passed |
| rise | settled against C | INP_DIS=1 | 8.315 | 8.073 | 7.867 | 7.951 | 5.696 | passed |
| fall | CR against Cpred | DM[1]=1,IB_MODE_SEL=1 | 6.446 | 6.378 | 8.537 | 8.579 | -24.5 | passed |
| fall | settled against C | ENABLE_H=0,HLD_H_N=0 | 6.364 | 6.369 | 7.85 | 7.949 | -18.93 | passed |

### ENABLE_VSWITCH_H

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 28.24 | 10.54 | -62.7 | 9.905 (ENABLE_H=0, rise) | 9.905 | 10.54 (ANALOG_EN=1, rise) | no | yes |
| fall_capacitance | 28.24 | 10.54 | -62.69 | 9.905 (ENABLE_H=0, fall) | 9.905 | 10.54 (ANALOG_EN=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=1 | 8.553 | 8.416 | 10.54 | 10.56 | -18.82 | passed |
| rise | settled against C | ANALOG_EN=1 | 8.553 | 8.416 | 10.54 | 10.56 | -18.82 | passed |
| fall | CR against Cpred | ENABLE_H=0 | 8.758 | 8.468 | 9.905 | 9.905 | -11.58 | passed |
| fall | settled against C | ANALOG_EN=1 | 8.759 | 8.576 | 10.54 | 10.56 | -16.86 | passed |

### HLD_H_N

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 5.65 | 5.123 | -9.327 | 3.784 (ENABLE_H=0, rise) | 4.454 | 5.123 (held levels, rise) | no | yes |
| fall_capacitance | 5.053 | 5.123 | 1.385 | 3.786 (ENABLE_H=0, fall) | 4.455 | 5.123 (held levels, fall) | yes | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=0 | 4.299 | 4.226 | 3.784 | 3.745 | 13.62 | passed |
| rise | settled against C | ENABLE_H=0 | 4.299 | 4.226 | 3.784 | 3.745 | 13.62 | passed |
| fall | CR against Cpred | held levels | 3.84 | 3.971 | 5.123 | 5.123 | -25.04 | passed |
| fall | settled against C | ENABLE_H=0 | 3.246 | 3.269 | 3.786 | 3.745 | -14.27 | passed |

### HLD_OVR

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 7.059 | 3.641 | -48.43 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 6.701 | 3.641 | -45.67 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.279 | 3.297 | 3.641 | 3.641 | -9.933 | passed |
| rise | settled against C | held levels | 3.279 | 3.297 | 3.641 | 3.641 | -9.933 | passed |
| fall | CR against Cpred | held levels | 3.085 | 3.057 | 3.641 | 3.641 | -15.26 | passed |
| fall | settled against C | held levels | 3.085 | 3.057 | 3.641 | 3.641 | -15.26 | passed |

### IB_MODE_SEL

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 5.502 | 3.641 | -33.83 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 5.179 | 3.641 | -29.7 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.295 | 3.453 | 3.641 | 3.641 | -9.489 | passed |
| rise | settled against C | held levels | 3.295 | 3.453 | 3.641 | 3.641 | -9.489 | passed |
| fall | CR against Cpred | held levels | 3.095 | 3.091 | 3.641 | 3.641 | -15 | passed |
| fall | settled against C | held levels | 3.095 | 3.091 | 3.641 | 3.641 | -15 | passed |

### INP_DIS

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.821 | 3.641 | -46.63 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 6.458 | 3.641 | -43.63 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.282 | 3.322 | 3.641 | 3.641 | -9.862 | passed |
| rise | settled against C | held levels | 3.282 | 3.322 | 3.641 | 3.641 | -9.862 | passed |
| fall | CR against Cpred | held levels | 3.085 | 3.062 | 3.641 | 3.641 | -15.25 | passed |
| fall | settled against C | held levels | 3.085 | 3.062 | 3.641 | 3.641 | -15.25 | passed |

### OE_N

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 25.2 | 8.884 | -64.75 | 8.884 (held levels, rise) | 8.884 | 8.884 (held levels, rise) | no | yes |
| fall_capacitance | 24.02 | 8.884 | -63.01 | 8.884 (held levels, fall) | 8.884 | 8.884 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 8.367 | 7.886 | 8.884 | 8.884 | -5.82 | passed |
| rise | settled against C | held levels | 8.367 | 7.886 | 8.884 | 8.884 | -5.82 | passed |
| fall | CR against Cpred | held levels | 7.128 | 6.955 | 8.884 | 8.884 | -19.76 | passed |
| fall | settled against C | held levels | 7.128 | 6.955 | 8.884 | 8.884 | -19.76 | passed |

### OUT

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 37.42 | 11.23 | -69.98 | 11.23 (held levels, rise) | 11.23 | 11.23 (held levels, rise) | no | yes |
| fall_capacitance | 36.17 | 11.23 | -68.94 | 11.23 (held levels, fall) | 11.23 | 11.23 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 10.46 | 9.845 | 11.23 | 11.23 | -6.854 | passed |
| rise | settled against C | held levels | 10.46 | 9.845 | 11.23 | 11.23 | -6.854 | passed |
| fall | CR against Cpred | held levels | 9.015 | 8.629 | 11.23 | 11.23 | -19.75 | passed |
| fall | settled against C | held levels | 9.015 | 8.629 | 11.23 | 11.23 | -19.75 | passed |

### PAD

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 1117 | 608.3 | -45.55 | 570.8 (ENABLE_H=0,HLD_H_N=0,OE_N@hold=0, fall) | 589.2 | 608.3 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0, rise) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 358.1 | 343.6 | 571.8 | 578.6 | -37.37 | passed |
| rise | settled against C | ENABLE_H=0,HLD_H_N=0 | 366.8 | 354.3 | 571.8 | 578.6 | -35.85 | passed |
| fall | CR against Cpred | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0,OE_N=0,OUT=1 | 387.9 | 402 | 608.3 | 611 | -36.23 | passed |
| fall | settled against C | ENABLE_H=0 | 396.8 | 410 | 571.6 | 578.2 | -30.58 | passed |

### PAD_A_ESD_0_H

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 570.8 (ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0, fall) | 589.2 | 608.3 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 4.537 | 28.58 | 571.8 | 578.6 | -99.21 | failed |
| rise | settled against C | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 4.537 | 28.58 | 571.8 | 578.6 | -99.21 | failed |
| fall | CR against Cpred | HLD_H_N=0,HLD_OVR=1,DM[2]@hold=1 | 4.537 | 9.87 | 607.8 | 609.7 | -99.25 | failed |
| fall | settled against C | ENABLE_H=0,OE_N=0 | 4.537 | 9.381 | 571.6 | 578.2 | -99.21 | passed |

### PAD_A_ESD_1_H

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 570.8 (ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0, fall) | 589.2 | 608.3 (ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 4.537 | 28.58 | 571.8 | 578.6 | -99.21 | failed |
| rise | settled against C | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 4.537 | 28.58 | 571.8 | 578.6 | -99.21 | failed |
| fall | CR against Cpred | HLD_H_N=0,DM[2]@hold=1 | 4.537 | 9.87 | 607.8 | 609.7 | -99.25 | failed |
| fall | settled against C | ENABLE_H=0,HLD_OVR=1 | 4.537 | 9.38 | 571.6 | 578.2 | -99.21 | passed |

### PAD_A_NOESD_H

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 570.8 (ENABLE_H=0,HLD_H_N=0, fall) | 589.2 | 608.3 (ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[2]@hold=1, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 358.1 | 343.6 | 571.8 | 578.6 | -37.37 | passed |
| rise | settled against C | ENABLE_H=0,HLD_H_N=0 | 366.8 | 354.3 | 571.8 | 578.6 | -35.85 | passed |
| fall | CR against Cpred | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0,OE_N=0,OUT=1 | 387.9 | 402 | 608.3 | 611 | -36.23 | passed |
| fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,HLD_OVR=1 | 396.8 | 410 | 571.6 | 578.2 | -30.58 | passed |

### SLOW

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 14.24 | 3.641 | -74.44 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 13.99 | 3.641 | -73.98 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.247 | 2.671 | 3.641 | 3.641 | -10.8 | passed |
| rise | settled against C | held levels | 3.247 | 2.671 | 3.641 | 3.641 | -10.8 | passed |
| fall | CR against Cpred | held levels | 3.042 | 2.973 | 3.641 | 3.641 | -16.45 | passed |
| fall | settled against C | held levels | 3.042 | 2.973 | 3.641 | 3.641 | -16.45 | passed |

### VTRIP_SEL

Held levels: ENABLE_H=1, ENABLE_INP_H=0, ENABLE_VDDA_H=1, ENABLE_VSWITCH_H=0, ENABLE_VDDIO=1, HLD_H_N=1, HLD_OVR=0, OE_N=1, OUT=0, SLOW=0, INP_DIS=0, VTRIP_SEL=0, IB_MODE_SEL=0, ANALOG_EN=0, ANALOG_SEL=0, ANALOG_POL=0, DM[2]=0, DM[1]=0, DM[0]=1, PAD=0.

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.908 | 3.641 | -47.3 | 3.641 (held levels, rise) | 3.641 | 3.641 (held levels, rise) | no | yes |
| fall_capacitance | 6.543 | 3.641 | -44.36 | 3.641 (held levels, fall) | 3.641 | 3.641 (held levels, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | held levels | 3.28 | 3.313 | 3.641 | 3.641 | -9.893 | passed |
| rise | settled against C | held levels | 3.28 | 3.313 | 3.641 | 3.641 | -9.893 | passed |
| fall | CR against Cpred | held levels | 3.086 | 3.06 | 3.641 | 3.641 | -15.24 | passed |
| fall | settled against C | held levels | 3.086 | 3.06 | 3.641 | 3.641 | -15.24 | passed |

## Pins and states left out

Every pin in the plan has at least one measured state.

These states are left out of the measurement.

| Pin | State | Reason |
|---|---|---|
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[0]=0,DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[0]=0,DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[0]=0,DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1,DM[0]@hold=0 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[1]@hold=1 | driven at this combination, which stands for 16777216 undecided combinations, so none of them is measured |
| PAD | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[0]=0,DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[1]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | DM[1]=1,DM[2]=1,OE_N=0 | driven at this combination, which stands for 4096 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| PAD | ENABLE_VDDIO=0,HLD_H_N=0,DM[2]@hold=1,DM[1]@hold=1,OE_N@hold=0 | driven at this combination, which stands for 8388608 undecided combinations, so none of them is measured |
| AMUXBUS_B | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0 | failed: ngspice failed in /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__part362: doAnalyses: TRAN:  Timestep too small; time = 3.93333e-08, timestep = 1.25e-22: trouble with node "vi1_slow#branch" |
| AMUXBUS_B | HLD_H_N=0,HLD_OVR=1,OE_N=0 | failed: ngspice failed in /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__part378: doAnalyses: TRAN:  Timestep too small; time = 3.93333e-08, timestep = 1.25e-22: trouble with node "vi1_vtrip_sel#branch" |
| ENABLE_H | held levels | failed: /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part199: transient reached its limit of 23000 time points at 1.15865e-06 s of 5e-05 s |
| ENABLE_H | ENABLE_INP_H=1 | failed: /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part200: transient reached its limit of 23000 time points at 1.21523e-06 s of 5e-05 s |
| ENABLE_INP_H | ENABLE_H=0 | failed: /work/runs/gpiov2/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part188: transient reached its limit of 23000 time points at 2.50305e-06 s of 5e-05 s |

## Side inputs and alias groups

| Pin | Side inputs | States measured |
|---|---|---|
| AMUXBUS_A | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 74 |
| AMUXBUS_B | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 72 |
| ANALOG_EN | ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ANALOG_POL | ANALOG_EN, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ANALOG_SEL | ANALOG_EN, ANALOG_POL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[0] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[1] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[2] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ENABLE_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 2 |
| ENABLE_INP_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ENABLE_VDDA_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 2 |
| ENABLE_VDDIO | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 9 |
| ENABLE_VSWITCH_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 2 |
| HLD_H_N | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 2 |
| HLD_OVR | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| IB_MODE_SEL | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| INP_DIS | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| OE_N | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| OUT | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, PAD, SLOW, VTRIP_SEL | 1 |
| PAD | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 63 |
| PAD_A_ESD_0_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 57 |
| PAD_A_ESD_1_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 57 |
| PAD_A_NOESD_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 56 |
| SLOW | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, VTRIP_SEL | 1 |
| VTRIP_SEL | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW | 1 |

Ports joined by resistors only form an alias group. While one member of a group is measured, the members not measured are left open.

| Group | Port | From | Series resistance (ohm) | Measured |
|---|---|---|---|---|
| 1 | PAD | PAD | 0 | yes |
| 1 | PAD_A_ESD_0_H | PAD | 156.2 | yes |
| 1 | PAD_A_ESD_1_H | PAD | 156.2 | yes |
| 1 | PAD_A_NOESD_H | PAD | unknown | yes |

## Combinations and groups

Combinations of side inputs that leave the same levels on the nodes near a pin are merged into a group and measured once, at the group's state. A combination whose levels the switch-level evaluation could not decide runs alone. The groups and their cubes are listed in [sky130_fd_io__top_gpiov2__tt_groups.md](sky130_fd_io__top_gpiov2__tt_groups.md).

| Pin | Combinations in groups | Side-input combinations | Groups | Run alone |
|---|---|---|---|---|
| AMUXBUS_A | 1,074,003,968 | 1,074,003,968 | 74 | 74 |
| AMUXBUS_B | 1,074,003,968 | 1,074,003,968 | 74 | 74 |
| ANALOG_EN | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| ANALOG_POL | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| ANALOG_SEL | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| DM[0] | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| DM[1] | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| DM[2] | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| ENABLE_H | 1,074,003,968 | 1,074,003,968 | 4 | 0 |
| ENABLE_INP_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| ENABLE_VDDA_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| ENABLE_VDDIO | 1,074,003,968 | 1,074,003,968 | 9 | 4 |
| ENABLE_VSWITCH_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| HLD_H_N | 524,288 | 524,288 | 2 | 0 |
| HLD_OVR | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| IB_MODE_SEL | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| INP_DIS | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| OE_N | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| OUT | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| PAD | 1,074,003,968 | 1,074,003,968 | 82 | 63 |
| PAD_A_ESD_0_H | 1,074,003,968 | 1,074,003,968 | 76 | 57 |
| PAD_A_ESD_1_H | 1,074,003,968 | 1,074,003,968 | 76 | 57 |
| PAD_A_NOESD_H | 1,074,003,968 | 1,074,003,968 | 74 | 56 |
| SLOW | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| VTRIP_SEL | 1,074,003,968 | 1,074,003,968 | 1 | 0 |

Cubes that the switch-level evaluation leaves undecided are split further by operating points in ngspice, and those whose near nodes then fall in the same voltage classes form a group. A cube still undecided when the pin's count of operating points is spent runs as one.

| Pin | Decided at switch level | Decided by operating points | Driven | Still undecided | Operating points | Analyses | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|
| AMUXBUS_A | 0 | 0 | 0 | 74 | 40 | 40 | 229.8 |
| AMUXBUS_B | 0 | 0 | 0 | 74 | 40 | 40 | 225.6 |
| ENABLE_VDDIO | 11 | 4 | 0 | 4 | 40 | 40 | 240.2 |
| PAD | 0 | 0 | 0 | 82 | 40 | 40 | 312.7 |
| PAD_A_ESD_0_H | 0 | 0 | 0 | 76 | 40 | 40 | 301.6 |
| PAD_A_ESD_1_H | 0 | 0 | 0 | 76 | 40 | 40 | 293.9 |
| PAD_A_NOESD_H | 0 | 0 | 0 | 74 | 40 | 40 | 291.6 |

## Members of checked groups

A second member of each group that sets a pin's largest or smallest C or C1 on either edge, and of each of its 3 largest groups, runs after the groups as a probe of its own. The two must agree within 0.5% in C, C1 and C2 on each edge for the group's merging to hold, and the gap is taken over their mean. A group of one combination has no second member.

| Pin | Checked as | Combinations | Edge | First member | C (fF) | C1 (fF) | C2 (fF) | Second member | C (fF) | C1 (fF) | C2 (fF) | Largest gap (%) | Within 0.5% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DM[2] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.0005585 (C2) | yes |
| DM[2] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.000002296 (C1) | yes |
| DM[1] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.00002486 (C2) | yes |
| DM[1] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.00000005788 (C1) | yes |
| DM[0] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.003723 (C2) | yes |
| DM[0] | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.000002519 (C1) | yes |
| PAD_A_NOESD_H | smallest C1 (rise) | 4,096 | rise | DM[0]=0,OE_N=0 | 571.8 | 375.4 | 768.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.9 | 370.6 | 773.3 | 1.285 (C1) | no |
| PAD_A_NOESD_H | smallest C1 (rise) | 4,096 | fall | DM[0]=0,OE_N=0 | 571.6 | 408.1 | 735.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.6 | 404.1 | 739.1 | 0.9651 (C1) | no |
| PAD_A_NOESD_H | largest C (fall) | 4,096 | - | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0,OE_N=0,OUT=1 | - | - | - | - | - | - | - | - | not compared, because none of its other 4,095 combinations is left undriven by the pad |
| PAD_A_NOESD_H | largest group 1 | 134,217,728 | rise | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD_A_NOESD_H | largest group 1 | 134,217,728 | fall | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD_A_NOESD_H | smallest C (rise) | 32,768 | rise | ENABLE_H=0,ENABLE_VDDIO=0 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD_A_NOESD_H | smallest C (rise) | 32,768 | fall | ENABLE_H=0,ENABLE_VDDIO=0 | 571.6 | 413.7 | 729.6 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0 | 571.6 | 413.8 | 729.5 | 0.0193 (C1) | yes |
| PAD_A_NOESD_H | smallest C (fall), largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD_A_NOESD_H | smallest C (fall), largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD_A_NOESD_H | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD_A_NOESD_H | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD_A_NOESD_H | largest C1 (rise, fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 608.3 | 386 | 830.6 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 608.3 | 386.1 | 830.6 | 0.01591 (C1) | yes |
| PAD_A_NOESD_H | largest C1 (rise, fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 607.9 | 414.3 | 801.4 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 607.9 | 414.4 | 801.3 | 0.01936 (C1) | yes |
| PAD_A_NOESD_H | largest C (rise) | 16,777,216 | rise | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[2]@hold=1 | 608.3 | 378.5 | 838.2 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[2]@hold=1 | 608.3 | 378.5 | 838.1 | 0.01653 (C1) | yes |
| PAD_A_NOESD_H | largest C (rise) | 16,777,216 | fall | ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[2]@hold=1 | 607.9 | 407.8 | 807.9 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1,OE_N=0,DM[2]@hold=1 | 607.9 | 407.9 | 807.8 | 0.01975 (C1) | yes |
| PAD_A_NOESD_H | smallest C1 (fall) | 4,096 | rise | DM[2]=1,OE_N=0 | 608.3 | 377.9 | 838.8 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.5 | 373.1 | 843.8 | 1.277 (C1) | no |
| PAD_A_NOESD_H | smallest C1 (fall) | 4,096 | fall | DM[2]=1,OE_N=0 | 608.3 | 407.4 | 809.2 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 403.4 | 813.1 | 0.9668 (C1) | no |
| PAD_A_ESD_1_H | smallest C (rise) | 4,096 | rise | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.8 | 169.4 | 974.2 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.8 | 168.6 | 975 | 0.4563 (C1) | yes |
| PAD_A_ESD_1_H | smallest C (rise) | 4,096 | fall | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 173.6 | 969.7 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 173 | 970.3 | 0.3401 (C1) | yes |
| PAD_A_ESD_1_H | smallest C1 (rise) | 4,096 | rise | DM[0]=0,OE_N=0 | 571.8 | 169.4 | 974.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.8 | 168.6 | 975 | 0.4563 (C1) | yes |
| PAD_A_ESD_1_H | smallest C1 (rise) | 4,096 | fall | DM[0]=0,OE_N=0 | 571.6 | 173.6 | 969.7 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.6 | 173 | 970.3 | 0.3401 (C1) | yes |
| PAD_A_ESD_1_H | largest C (fall) | 4,096 | rise | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 170.5 | 1046 | ANALOG_EN=1,DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 169.7 | 1047 | 0.4436 (C1) | yes |
| PAD_A_ESD_1_H | largest C (fall) | 4,096 | fall | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 174.1 | 1042 | ANALOG_EN=1,DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 173.6 | 1043 | 0.335 (C1) | yes |
| PAD_A_ESD_1_H | largest group 1 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 571.8 | 170.6 | 973 | 0.01013 (C1) | yes |
| PAD_A_ESD_1_H | largest group 1 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_1_H | largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 170.6 | 973 | 0.01011 (C1) | yes |
| PAD_A_ESD_1_H | largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_1_H | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 170.6 | 973 | 0.01011 (C1) | yes |
| PAD_A_ESD_1_H | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_1_H | largest C (rise), largest C1 (rise, fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 171.1 | 1046 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 171.1 | 1046 | 0.009708 (C1) | yes |
| PAD_A_ESD_1_H | largest C (rise), largest C1 (rise, fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.8 | 174.6 | 1041 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.8 | 174.6 | 1041 | 0.008644 (C1) | yes |
| PAD_A_ESD_1_H | smallest C (fall) | 8,388,608 | rise | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 571.8 | 169.5 | 974 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 571.8 | 169.6 | 974 | 0.01039 (C1) | yes |
| PAD_A_ESD_1_H | smallest C (fall) | 8,388,608 | fall | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 570.8 | 173.7 | 967.9 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 570.8 | 173.7 | 967.9 | 0.009059 (C1) | yes |
| PAD_A_ESD_1_H | smallest C1 (fall) | 4,096 | rise | DM[2]=1,OE_N=0 | 608.3 | 169.6 | 1047 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 168.9 | 1048 | 0.4534 (C1) | yes |
| PAD_A_ESD_1_H | smallest C1 (fall) | 4,096 | fall | DM[2]=1,OE_N=0 | 608.3 | 173.5 | 1043 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 172.9 | 1044 | 0.3412 (C1) | yes |
| PAD_A_ESD_0_H | smallest C (rise) | 4,096 | rise | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.8 | 169.4 | 974.2 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.8 | 168.6 | 975 | 0.4563 (C1) | yes |
| PAD_A_ESD_0_H | smallest C (rise) | 4,096 | fall | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 173.6 | 969.7 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 173 | 970.3 | 0.3401 (C1) | yes |
| PAD_A_ESD_0_H | smallest C1 (rise) | 4,096 | rise | DM[0]=0,OE_N=0 | 571.8 | 169.4 | 974.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.8 | 168.6 | 975 | 0.4563 (C1) | yes |
| PAD_A_ESD_0_H | smallest C1 (rise) | 4,096 | fall | DM[0]=0,OE_N=0 | 571.6 | 173.6 | 969.7 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.6 | 173 | 970.3 | 0.3401 (C1) | yes |
| PAD_A_ESD_0_H | largest C (fall) | 4,096 | rise | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 170.5 | 1046 | ANALOG_EN=1,DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 169.7 | 1047 | 0.4436 (C1) | yes |
| PAD_A_ESD_0_H | largest C (fall) | 4,096 | fall | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 174.1 | 1042 | ANALOG_EN=1,DM[0]=0,DM[2]=1,ENABLE_VDDIO=0 | 608.3 | 173.6 | 1043 | 0.335 (C1) | yes |
| PAD_A_ESD_0_H | largest group 1 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 571.8 | 170.6 | 973 | 0.01013 (C1) | yes |
| PAD_A_ESD_0_H | largest group 1 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_0_H | largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 170.6 | 973 | 0.01011 (C1) | yes |
| PAD_A_ESD_0_H | largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_0_H | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 170.6 | 973 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 170.6 | 973 | 0.01011 (C1) | yes |
| PAD_A_ESD_0_H | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 174.5 | 967.1 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 174.5 | 967.1 | 0.008863 (C1) | yes |
| PAD_A_ESD_0_H | largest C (rise), largest C1 (rise, fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 171.1 | 1046 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 171.1 | 1046 | 0.009708 (C1) | yes |
| PAD_A_ESD_0_H | largest C (rise), largest C1 (rise, fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.8 | 174.6 | 1041 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.8 | 174.6 | 1041 | 0.008644 (C1) | yes |
| PAD_A_ESD_0_H | smallest C (fall) | 8,388,608 | rise | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 571.8 | 169.5 | 974 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 571.8 | 169.6 | 974 | 0.01039 (C1) | yes |
| PAD_A_ESD_0_H | smallest C (fall) | 8,388,608 | fall | ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 570.8 | 173.7 | 967.9 | ANALOG_EN=1,ENABLE_VDDIO=0,HLD_H_N=0,DM[0]@hold=0,OE_N@hold=0 | 570.8 | 173.7 | 967.9 | 0.009059 (C1) | yes |
| PAD_A_ESD_0_H | smallest C1 (fall) | 4,096 | rise | DM[2]=1,OE_N=0 | 608.3 | 169.6 | 1047 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 168.9 | 1048 | 0.4534 (C1) | yes |
| PAD_A_ESD_0_H | smallest C1 (fall) | 4,096 | fall | DM[2]=1,OE_N=0 | 608.3 | 173.5 | 1043 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 172.9 | 1044 | 0.3412 (C1) | yes |
| ENABLE_VSWITCH_H | smallest C (rise, fall), smallest C1 (fall), largest C1 (rise), largest group 1 | 1,073,938,432 | rise | ENABLE_H=0 | 9.905 | 8.963 | 10.85 | HLD_H_N=0 | 9.905 | 8.963 | 10.85 | 0.0002671 (C2) | yes |
| ENABLE_VSWITCH_H | smallest C (rise, fall), smallest C1 (fall), largest C1 (rise), largest group 1 | 1,073,938,432 | fall | ENABLE_H=0 | 9.905 | 8.755 | 11.05 | HLD_H_N=0 | 9.905 | 8.755 | 11.05 | 0.0001686 (C1) | yes |
| ENABLE_VSWITCH_H | largest C (rise, fall), largest C1 (fall), smallest C1 (rise), largest group 2 | 65,536 | rise | ANALOG_EN=1 | 10.54 | 8.647 | 12.42 | ANALOG_EN=1,ANALOG_POL=1 | 10.54 | 8.647 | 12.42 | 0.0004355 (C1) | yes |
| ENABLE_VSWITCH_H | largest C (rise, fall), largest C1 (fall), smallest C1 (rise), largest group 2 | 65,536 | fall | ANALOG_EN=1 | 10.54 | 8.755 | 12.32 | ANALOG_EN=1,ANALOG_POL=1 | 10.54 | 8.755 | 12.32 | 0.0004769 (C1) | yes |
| ANALOG_EN | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 4.989 | 4.774 | 5.204 | ANALOG_POL=1 | 4.989 | 4.774 | 5.204 | 0.0001505 (C2) | yes |
| ANALOG_EN | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 4.989 | 3.825 | 6.153 | ANALOG_POL=1 | 4.989 | 3.825 | 6.153 | 0.0004844 (C1) | yes |
| ENABLE_VDDIO | smallest C (fall), largest C1 (fall), largest group 1 | 268,435,456 | rise | ENABLE_H=0,HLD_H_N=0 | 7.867 | 8.402 | 7.332 | ENABLE_H=0,HLD_H_N=0,DM[2]@hold=1 | 7.867 | 8.402 | 7.332 | 0.001101 (C2) | yes |
| ENABLE_VDDIO | smallest C (fall), largest C1 (fall), largest group 1 | 268,435,456 | fall | ENABLE_H=0,HLD_H_N=0 | 7.85 | 6.568 | 9.133 | ENABLE_H=0,HLD_H_N=0,DM[2]@hold=1 | 7.85 | 6.568 | 9.133 | 0.0000001606 (C2) | yes |
| ENABLE_VDDIO | largest group 2 | 268,435,456 | rise | ENABLE_H=0,ENABLE_INP_H=1,HLD_H_N=0 | 8.538 | 8.43 | 8.645 | ENABLE_H=0,ENABLE_INP_H=1,HLD_H_N=0,DM[2]@hold=1 | 8.538 | 8.43 | 8.645 | 0.001056 (C2) | yes |
| ENABLE_VDDIO | largest group 2 | 268,435,456 | fall | ENABLE_H=0,ENABLE_INP_H=1,HLD_H_N=0 | 8.529 | 6.565 | 10.49 | ENABLE_H=0,ENABLE_INP_H=1,HLD_H_N=0,DM[2]@hold=1 | 8.529 | 6.565 | 10.49 | 0.000000008048 (C2) | yes |
| ENABLE_VDDIO | largest group 3 | 268,435,456 | rise | HLD_H_N=0 | 8.538 | 8.43 | 8.645 | ANALOG_EN=1,HLD_H_N=0 | 8.538 | 8.43 | 8.645 | 0.0008214 (C2) | yes |
| ENABLE_VDDIO | largest group 3 | 268,435,456 | fall | HLD_H_N=0 | 8.529 | 6.565 | 10.49 | ANALOG_EN=1,HLD_H_N=0 | 8.529 | 6.565 | 10.49 | 0.000000004389 (C2) | yes |
| ENABLE_VDDIO | smallest C (rise), smallest C1 (rise) | 73,728 | rise | INP_DIS=1 | 7.867 | 8.402 | 7.332 | DM[2]=1,INP_DIS=1 | 7.867 | 8.402 | 7.332 | 0.00000000005833 (C1) | yes |
| ENABLE_VDDIO | smallest C (rise), smallest C1 (rise) | 73,728 | fall | INP_DIS=1 | 7.867 | 6.568 | 9.166 | DM[2]=1,INP_DIS=1 | 7.867 | 6.568 | 9.166 | 0.00000000003309 (C1) | yes |
| ENABLE_VDDIO | largest C (rise) | 28,672 | rise | DM[1]=1 | 8.538 | 8.43 | 8.645 | DM[2]=1 | 8.538 | 8.43 | 8.645 | 0.00000000001574 (C2) | yes |
| ENABLE_VDDIO | largest C (rise) | 28,672 | fall | DM[1]=1 | 8.537 | 6.565 | 10.51 | DM[2]=1 | 8.537 | 6.565 | 10.51 | 0.00000000001182 (C1) | yes |
| ENABLE_VDDIO | largest C (fall), smallest C1 (fall), largest C1 (rise) | 28,672 | rise | DM[1]=1,IB_MODE_SEL=1 | 8.538 | 8.494 | 8.581 | DM[2]=1,IB_MODE_SEL=1 | 8.538 | 8.494 | 8.581 | 0.000000000004057 (C2) | yes |
| ENABLE_VDDIO | largest C (fall), smallest C1 (fall), largest C1 (rise) | 28,672 | fall | DM[1]=1,IB_MODE_SEL=1 | 8.537 | 6.561 | 10.51 | DM[2]=1,IB_MODE_SEL=1 | 8.537 | 6.561 | 10.51 | 0.0000000001103 (C1) | yes |
| ANALOG_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 2.35 | 2.151 | 2.55 | ANALOG_EN=1 | 2.35 | 2.151 | 2.55 | 0.0005074 (C2) | yes |
| ANALOG_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 2.35 | 1.888 | 2.813 | ANALOG_EN=1 | 2.35 | 1.888 | 2.813 | 0.0003032 (C1) | yes |
| OUT | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 11.23 | 10.55 | 11.92 | ANALOG_EN=1 | 11.23 | 10.55 | 11.92 | 0.0005018 (C2) | yes |
| OUT | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 11.23 | 8.996 | 13.47 | ANALOG_EN=1 | 11.23 | 8.996 | 13.47 | 0.000009005 (C1) | yes |
| ENABLE_INP_H | largest group 1 | 537,001,984 | - | ENABLE_H=0 | - | - | - | - | - | - | - | - | not compared, because the group's own run failed |
| ENABLE_INP_H | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 2 | 537,001,984 | rise | held levels | 8.228 | 8.819 | 7.638 | ANALOG_EN=1 | 8.228 | 8.819 | 7.638 | 0.000001299 (C2) | yes |
| ENABLE_INP_H | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 2 | 537,001,984 | fall | held levels | 8.23 | 6.67 | 9.79 | ANALOG_EN=1 | 8.23 | 6.67 | 9.79 | 0.0000008448 (C1) | yes |
| VTRIP_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.0009441 (C1) | yes |
| VTRIP_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.00000178 (C1) | yes |
| ANALOG_POL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 2.35 | 2.151 | 2.55 | ANALOG_EN=1 | 2.35 | 2.15 | 2.55 | 0.005077 (C1) | yes |
| ANALOG_POL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 2.35 | 1.888 | 2.813 | ANALOG_EN=1 | 2.35 | 1.888 | 2.813 | 0.000007486 (C1) | yes |
| IB_MODE_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.0004125 (C1) | yes |
| IB_MODE_SEL | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.00000009668 (C1) | yes |
| HLD_H_N | smallest C (rise, fall), smallest C1 (rise, fall), largest group 1 | 262,144 | rise | ENABLE_H=0 | 3.784 | 4.205 | 3.363 | ANALOG_EN=1,ENABLE_H=0 | 3.784 | 4.205 | 3.363 | 0.0001019 (C1) | yes |
| HLD_H_N | smallest C (rise, fall), smallest C1 (rise, fall), largest group 1 | 262,144 | fall | ENABLE_H=0 | 3.786 | 3.079 | 4.493 | ANALOG_EN=1,ENABLE_H=0 | 3.786 | 3.079 | 4.493 | 0.0005079 (C1) | yes |
| HLD_H_N | largest C (rise, fall), largest C1 (rise, fall), largest group 2 | 262,144 | rise | held levels | 5.123 | 4.466 | 5.78 | ANALOG_EN=1 | 5.123 | 4.466 | 5.78 | 0.0005128 (C2) | yes |
| HLD_H_N | largest C (rise, fall), largest C1 (rise, fall), largest group 2 | 262,144 | fall | held levels | 5.123 | 3.627 | 6.619 | ANALOG_EN=1 | 5.123 | 3.627 | 6.619 | 0.0000001265 (C1) | yes |
| OE_N | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 8.884 | 8.397 | 9.371 | ANALOG_EN=1 | 8.884 | 8.397 | 9.37 | 0.003257 (C2) | yes |
| OE_N | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 8.884 | 7.108 | 10.66 | ANALOG_EN=1 | 8.884 | 7.108 | 10.66 | 0.000002433 (C1) | yes |
| INP_DIS | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.0008143 (C2) | yes |
| INP_DIS | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.0000003007 (C1) | yes |
| ENABLE_H | largest C (rise, fall), largest C1 (rise, fall), largest group 1 | 536,870,912 | rise | HLD_H_N=0 | 14.72 | 13.62 | 15.83 | ANALOG_EN=1,HLD_H_N=0 | 14.72 | 13.62 | 15.83 | 0.0008705 (C1) | yes |
| ENABLE_H | largest C (rise, fall), largest C1 (rise, fall), largest group 1 | 536,870,912 | fall | HLD_H_N=0 | 14.72 | 11.05 | 18.39 | ANALOG_EN=1,HLD_H_N=0 | 14.72 | 11.05 | 18.39 | 0.00000906 (C2) | yes |
| ENABLE_H | largest group 3 | 131,072 | - | held levels | - | - | - | - | - | - | - | - | not compared, because the group's own run failed |
| ENABLE_H | smallest C (rise, fall), smallest C1 (rise, fall), largest group 2 | 536,870,912 | rise | ENABLE_INP_H=1,HLD_H_N=0 | 12.23 | 11.66 | 12.81 | ANALOG_EN=1,ENABLE_INP_H=1,HLD_H_N=0 | 12.23 | 11.66 | 12.81 | 0.000005703 (C2) | yes |
| ENABLE_H | smallest C (rise, fall), smallest C1 (rise, fall), largest group 2 | 536,870,912 | fall | ENABLE_INP_H=1,HLD_H_N=0 | 12.23 | 10.42 | 14.03 | ANALOG_EN=1,ENABLE_INP_H=1,HLD_H_N=0 | 12.23 | 10.42 | 14.03 | 0.0000002036 (C1) | yes |
| ENABLE_VDDA_H | smallest C (rise, fall), largest C1 (rise, fall), largest group 1 | 1,073,938,432 | rise | ENABLE_H=0 | 11.38 | 10.35 | 12.4 | HLD_H_N=0 | 11.38 | 10.35 | 12.4 | 0.00006638 (C1) | yes |
| ENABLE_VDDA_H | smallest C (rise, fall), largest C1 (rise, fall), largest group 1 | 1,073,938,432 | fall | ENABLE_H=0 | 11.38 | 9.891 | 12.86 | HLD_H_N=0 | 11.38 | 9.891 | 12.86 | 0.000002529 (C2) | yes |
| ENABLE_VDDA_H | largest C (rise, fall), smallest C1 (rise, fall), largest group 2 | 65,536 | rise | ANALOG_EN=1 | 12.01 | 10.04 | 13.98 | ANALOG_EN=1,ANALOG_POL=1 | 12.01 | 10.04 | 13.98 | 0.001362 (C1) | yes |
| ENABLE_VDDA_H | largest C (rise, fall), smallest C1 (rise, fall), largest group 2 | 65,536 | fall | ANALOG_EN=1 | 12.01 | 9.89 | 14.12 | ANALOG_EN=1,ANALOG_POL=1 | 12.01 | 9.889 | 14.12 | 0.007402 (C1) | yes |
| HLD_OVR | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.0004094 (C2) | yes |
| HLD_OVR | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.00000006972 (C1) | yes |
| SLOW | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | rise | held levels | 3.641 | 3.246 | 4.035 | ANALOG_EN=1 | 3.641 | 3.246 | 4.035 | 0.000001032 (C2) | yes |
| SLOW | largest C (rise, fall), smallest C (rise, fall), largest C1 (rise, fall), smallest C1 (rise, fall), largest group 1 | 1,074,003,968 | fall | held levels | 3.641 | 3.06 | 4.221 | ANALOG_EN=1 | 3.641 | 3.06 | 4.221 | 0.00000000389 (C2) | yes |
| PAD | smallest C (rise) | 4,096 | rise | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.8 | 375.4 | 768.2 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.9 | 370.6 | 773.3 | 1.285 (C1) | no |
| PAD | smallest C (rise) | 4,096 | fall | DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 408.1 | 735.2 | ANALOG_EN=1,DM[0]=0,ENABLE_VDDIO=0,OE_N=0 | 571.6 | 404.1 | 739.1 | 0.9651 (C1) | no |
| PAD | smallest C1 (rise) | 4,096 | rise | DM[0]=0,OE_N=0 | 571.8 | 375.4 | 768.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.9 | 370.6 | 773.3 | 1.285 (C1) | no |
| PAD | smallest C1 (rise) | 4,096 | fall | DM[0]=0,OE_N=0 | 571.6 | 408.1 | 735.2 | ANALOG_EN=1,DM[0]=0,OE_N=0 | 571.6 | 404.1 | 739.1 | 0.9651 (C1) | no |
| PAD | largest C (fall) | 4,096 | - | DM[0]=0,DM[2]=1,ENABLE_VDDIO=0,OE_N=0,OUT=1 | - | - | - | - | - | - | - | - | not compared, because none of its other 4,095 combinations is left undriven by the pad |
| PAD | smallest C (fall) | 33,554,432 | rise | ENABLE_H=0,HLD_H_N=0,OE_N@hold=0 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,OE_N@hold=0 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD | smallest C (fall) | 33,554,432 | fall | ENABLE_H=0,HLD_H_N=0,OE_N@hold=0 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,OE_N@hold=0 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD | largest group 1 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD | largest group 1 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD | largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD | largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1,OE_N@hold=0 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.4 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 571.8 | 382.3 | 761.3 | 0.0164 (C1) | yes |
| PAD | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 728 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 570.8 | 413.7 | 727.9 | 0.01947 (C1) | yes |
| PAD | largest C (rise), largest C1 (rise, fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 386 | 830.6 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 608.3 | 386.1 | 830.6 | 0.01591 (C1) | yes |
| PAD | largest C (rise), largest C1 (rise, fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.9 | 414.3 | 801.4 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,HLD_H_N=0,OE_N@hold=0 | 607.9 | 414.4 | 801.3 | 0.01936 (C1) | yes |
| PAD | smallest C1 (fall) | 4,096 | rise | DM[2]=1,OE_N=0 | 608.3 | 377.9 | 838.8 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.5 | 373.1 | 843.8 | 1.277 (C1) | no |
| PAD | smallest C1 (fall) | 4,096 | fall | DM[2]=1,OE_N=0 | 608.3 | 407.4 | 809.2 | ANALOG_EN=1,DM[2]=1,OE_N=0 | 608.3 | 403.4 | 813.1 | 0.9668 (C1) | no |
| AMUXBUS_A | smallest C1 (fall) | 4,096 | rise | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 33.57 | 50.08 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | 41.91 | 31.32 | 52.49 | 6.918 (C1) | no |
| AMUXBUS_A | smallest C1 (fall) | 4,096 | fall | DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 33.18 | 50.47 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 31.32 | 52.32 | 5.748 (C1) | no |
| AMUXBUS_A | smallest C (rise), smallest C1 (rise) | 4,096 | rise | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 33.57 | 50.08 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.91 | 31.32 | 52.49 | 6.918 (C1) | no |
| AMUXBUS_A | smallest C (rise), smallest C1 (rise) | 4,096 | fall | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 33.18 | 50.47 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 31.32 | 52.32 | 5.748 (C1) | no |
| AMUXBUS_A | largest C1 (fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | 0.0004364 (C1) | yes |
| AMUXBUS_A | largest C1 (fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | 0.0001843 (C2) | yes |
| AMUXBUS_A | largest group 1 | 134,217,728 | rise | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | 0.0004356 (C1) | yes |
| AMUXBUS_A | largest group 1 | 134,217,728 | fall | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | 0.0002475 (C1) | yes |
| AMUXBUS_A | largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | 0.0004356 (C1) | yes |
| AMUXBUS_A | largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | 0.0002475 (C1) | yes |
| AMUXBUS_A | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | 0.0004356 (C1) | yes |
| AMUXBUS_A | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | 0.0002475 (C1) | yes |
| AMUXBUS_A | largest C (rise), largest C1 (rise) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | 0.0004374 (C1) | yes |
| AMUXBUS_A | largest C (rise), largest C1 (rise) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | 0.0001847 (C2) | yes |
| AMUXBUS_A | smallest C (fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | 0.0004368 (C1) | yes |
| AMUXBUS_A | smallest C (fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | 0.0002485 (C1) | yes |
| AMUXBUS_A | largest C (fall) | 4,096 | rise | DM[1]=1,OE_N=0 | 41.83 | 33.57 | 50.08 | ANALOG_EN=1,DM[1]=1,OE_N=0 | 41.91 | 31.32 | 52.5 | 6.954 (C1) | no |
| AMUXBUS_A | largest C (fall) | 4,096 | fall | DM[1]=1,OE_N=0 | 41.82 | 33.18 | 50.46 | ANALOG_EN=1,DM[1]=1,OE_N=0 | 41.82 | 31.32 | 52.33 | 5.784 (C1) | no |
| AMUXBUS_B | smallest C1 (fall) | 4,096 | rise | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 33.57 | 50.08 | ANALOG_EN=1,DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.91 | 31.32 | 52.49 | 6.918 (C1) | no |
| AMUXBUS_B | smallest C1 (fall) | 4,096 | fall | DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 33.18 | 50.47 | ANALOG_EN=1,DM[0]=0,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 31.32 | 52.32 | 5.749 (C1) | no |
| AMUXBUS_B | smallest C (rise), smallest C1 (rise) | 4,096 | rise | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 33.57 | 50.08 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.91 | 31.32 | 52.49 | 6.918 (C1) | no |
| AMUXBUS_B | smallest C (rise), smallest C1 (rise) | 4,096 | fall | DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 33.18 | 50.47 | ANALOG_EN=1,DM[0]=0,DM[1]=1,DM[2]=1,OE_N=0 | 41.82 | 31.32 | 52.32 | 5.749 (C1) | no |
| AMUXBUS_B | largest C1 (fall) | 33,554,432 | rise | ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | 0.0009639 (C1) | yes |
| AMUXBUS_B | largest C1 (fall) | 33,554,432 | fall | ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | 0.0005945 (C1) | yes |
| AMUXBUS_B | largest group 1 | 134,217,728 | rise | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | 0.00109 (C1) | yes |
| AMUXBUS_B | largest group 1 | 134,217,728 | fall | ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,ENABLE_VDDIO=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | 0.0007715 (C1) | yes |
| AMUXBUS_B | largest group 2 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 41.83 | 33.85 | 49.8 | 0.00109 (C1) | yes |
| AMUXBUS_B | largest group 2 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0 | 41.82 | 33.39 | 50.25 | 0.0007715 (C1) | yes |
| AMUXBUS_B | largest group 3 | 134,217,728 | rise | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.83 | 33.85 | 49.8 | 0.00109 (C1) | yes |
| AMUXBUS_B | largest group 3 | 134,217,728 | fall | ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,ENABLE_H=0,HLD_H_N=0,HLD_OVR=1 | 41.82 | 33.39 | 50.25 | 0.0007715 (C1) | yes |
| AMUXBUS_B | largest C (rise), largest C1 (rise) | 33,554,432 | rise | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.83 | 34.04 | 49.61 | 0.0009648 (C1) | yes |
| AMUXBUS_B | largest C (rise), largest C1 (rise) | 33,554,432 | fall | ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | ANALOG_EN=1,ENABLE_H=0,ENABLE_INP_H=1,ENABLE_VDDA_H=0,ENABLE_VDDIO=0,HLD_H_N=0 | 41.82 | 33.55 | 50.09 | 0.0005933 (C1) | yes |
| AMUXBUS_B | smallest C (fall) | 16,777,216 | rise | HLD_H_N=0,OE_N@hold=0 | 41.83 | 33.85 | 49.8 | ANALOG_EN=1,HLD_H_N=0,OE_N@hold=0 | 41.83 | 33.85 | 49.8 | 0.001097 (C1) | yes |
| AMUXBUS_B | smallest C (fall) | 16,777,216 | fall | HLD_H_N=0,OE_N@hold=0 | 41.82 | 33.39 | 50.25 | ANALOG_EN=1,HLD_H_N=0,OE_N@hold=0 | 41.82 | 33.39 | 50.25 | 0.0007764 (C1) | yes |
| AMUXBUS_B | largest C (fall) | 4,096 | rise | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.83 | 33.57 | 50.08 | ANALOG_EN=1,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.91 | 31.32 | 52.5 | 6.956 (C1) | no |
| AMUXBUS_B | largest C (fall) | 4,096 | fall | DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 33.18 | 50.46 | ANALOG_EN=1,DM[1]=1,ENABLE_VDDIO=0,OE_N=0 | 41.82 | 31.32 | 52.33 | 5.785 (C1) | no |

## Error histogram

The histogram plots the error of 43 figures in bins of 10%, and leaves out 3 figures whose shipped value is 0. 0 figures above 100% are drawn in the bin just above 100%.

![error histogram of sky130_fd_io__top_gpiov2 at tt](sky130_fd_io__top_gpiov2__tt_histogram.png)
