# sky130_fd_io__top_gpiov2 at tt

This report comes from imprint-pins run configs/gpiov2_tt.toml (run gpiov2_tt).

Run gpiov2_tt took 807 s of wall time and 750 s of ngspice CPU time.

Verdict: withheld (bench gate missed: PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0] rise at tt: cr off by 19.074 fF (10.93%), allowed 8.728 fF; two members of a group of PAD not compared, because ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 or ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 failed; two members of a group of PAD differ by 6.19% on the rise edge, over 0.5%, so that group's merging does not hold; two members of a group of PAD differ by 6.21% on the fall edge, over 0.5%, so that group's merging does not hold; sampled, so no Liberty of it is written: PAD_A_NOESD_H: one run stands for 32768 undecided combinations; PAD_A_NOESD_H: one run stands for 32768 undecided combinations; PAD_A_NOESD_H: one run stands for 32768 undecided combinations; PAD_A_NOESD_H: one run stands for 32768 undecided combinations; PAD_A_NOESD_H: one run stands for 8192 undecided combinations; PAD_A_NOESD_H: one run stands for 8192 undecided combinations; PAD_A_NOESD_H: one run stands for 8192 undecided combinations; PAD_A_NOESD_H: one run stands for 8192 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 2048 undecided combinations; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 4194304 undecided combinations; PAD_A_NOESD_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_NOESD_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 32768 undecided combinations; PAD_A_ESD_1_H: one run stands for 32768 undecided combinations; PAD_A_ESD_1_H: one run stands for 32768 undecided combinations; PAD_A_ESD_1_H: one run stands for 32768 undecided combinations; PAD_A_ESD_1_H: one run stands for 8192 undecided combinations; PAD_A_ESD_1_H: one run stands for 8192 undecided combinations; PAD_A_ESD_1_H: one run stands for 8192 undecided combinations; PAD_A_ESD_1_H: one run stands for 8192 undecided combinations; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 2048 undecided combinations; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: one run stands for 1024 undecided combinations; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_1_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 32768 undecided combinations; PAD_A_ESD_0_H: one run stands for 32768 undecided combinations; PAD_A_ESD_0_H: one run stands for 32768 undecided combinations; PAD_A_ESD_0_H: one run stands for 32768 undecided combinations; PAD_A_ESD_0_H: one run stands for 8192 undecided combinations; PAD_A_ESD_0_H: one run stands for 8192 undecided combinations; PAD_A_ESD_0_H: one run stands for 8192 undecided combinations; PAD_A_ESD_0_H: one run stands for 8192 undecided combinations; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 2048 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 2048 undecided combinations; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: one run stands for 4194304 undecided combinations; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 4194304 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: one run stands for 1024 undecided combinations; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; PAD_A_ESD_0_H: 1024 undecided combinations not measured, their sample being driven; ENABLE_VDDIO: one run stands for 268435456 undecided combinations; ENABLE_VDDIO: one run stands for 268435456 undecided combinations; ENABLE_VDDIO: one run stands for 65536 undecided combinations; ENABLE_VDDIO: one run stands for 65536 undecided combinations; ENABLE_VDDIO: one run stands for 268435456 undecided combinations; ENABLE_VDDIO: one run stands for 268435456 undecided combinations; PAD: one run stands for 32768 undecided combinations; PAD: one run stands for 32768 undecided combinations; PAD: one run stands for 32768 undecided combinations; PAD: one run stands for 32768 undecided combinations; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: 2048 undecided combinations not measured, their sample being driven; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 2048 undecided combinations; PAD: one run stands for 4194304 undecided combinations; PAD: one run stands for 4194304 undecided combinations; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: one run stands for 4194304 undecided combinations; PAD: one run stands for 4194304 undecided combinations; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: one run stands for 4194304 undecided combinations; PAD: one run stands for 4194304 undecided combinations; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: one run stands for 4194304 undecided combinations; PAD: one run stands for 4194304 undecided combinations; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: 4194304 undecided combinations not measured, their sample being driven; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: 1024 undecided combinations not measured, their sample being driven; PAD: 1024 undecided combinations not measured, their sample being driven; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: one run stands for 1024 undecided combinations; PAD: 1024 undecided combinations not measured, their sample being driven; PAD: 1024 undecided combinations not measured, their sample being driven; AMUXBUS_A measured at the held levels only; AMUXBUS_B measured at the held levels only; 1 states of ENABLE_H fail the benches' own checks, the first: ngspice failed in /work/main/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part181: exit -15; 1 states of ENABLE_INP_H fail the benches' own checks, the first: ngspice failed in /work/main/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part170: exit -15; 14 states of PAD fail the benches' own checks, the first: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge; 12 states of PAD_A_ESD_0_H fail the benches' own checks, the first: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge; 12 states of PAD_A_ESD_1_H fail the benches' own checks, the first: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge; 12 states of PAD_A_NOESD_H fail the benches' own checks, the first: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge; kit median error 62.9% at tt, over the specification's 25% for plain netlists), median error 62.86% against the specification's 25%.

## Written against shipped, CR beside C

A shipped value below the largest measured one is optimistic for max analysis, and one above the smallest is optimistic for min analysis.

Beneath the figures of each pin, a second table gives for each edge the state with the largest gap between CR and Cpred, and the state with the largest gap between the settled charge and C.

### AMUXBUS_A

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 149.3 | 41.83 | -71.98 | 41.83 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | 41.83 | 41.83 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 147.8 | 41.82 | -71.71 | 41.82 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, fall) | 41.82 | 41.82 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 41.16 | 41.24 | 41.83 | 41.82 | -1.588 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 41.16 | 41.24 | 41.83 | 41.82 | -1.588 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 40.09 | 40.57 | 41.82 | 41.82 | -4.143 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 40.09 | 40.57 | 41.82 | 41.82 | -4.143 | passed |

### AMUXBUS_B

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 142.3 | 41.83 | -70.62 | 41.83 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | 41.83 | 41.83 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 141 | 41.82 | -70.34 | 41.82 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, fall) | 41.82 | 41.82 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 41.16 | 41.24 | 41.83 | 41.82 | -1.589 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 41.16 | 41.24 | 41.83 | 41.82 | -1.589 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 40.09 | 40.57 | 41.82 | 41.82 | -4.143 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 40.09 | 40.57 | 41.82 | 41.82 | -4.143 | passed |

### ANALOG_EN

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 33.15 | 4.989 | -84.95 | 4.989 (ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 4.989 | 4.989 (ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 32.42 | 4.989 | -84.61 | 4.989 (ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 4.989 | 4.989 (ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 4.819 | 4.94 | 4.989 | 4.989 | -3.408 | passed |
| rise | settled against C | ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 4.819 | 4.94 | 4.989 | 4.989 | -3.408 | passed |
| fall | CR against Cpred | ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.887 | 3.824 | 4.989 | 4.989 | -22.09 | passed |
| fall | settled against C | ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.887 | 3.824 | 4.989 | 4.989 | -22.09 | passed |

### ANALOG_POL

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 17.76 | 2.35 | -86.77 | 2.35 (ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 2.35 | 2.35 (ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 17.59 | 2.35 | -86.64 | 2.35 (ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 2.35 | 2.35 (ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 2.116 | 2.141 | 2.35 | 2.351 | -9.956 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 2.116 | 2.141 | 2.35 | 2.351 | -9.956 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 1.904 | 1.642 | 2.35 | 2.35 | -18.98 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 1.904 | 1.642 | 2.35 | 2.35 | -18.98 | passed |

### ANALOG_SEL

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 16.84 | 2.35 | -86.04 | 2.35 (ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 2.35 | 2.35 (ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 16.68 | 2.35 | -85.91 | 2.35 (ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 2.35 | 2.35 (ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 2.111 | 2.148 | 2.35 | 2.35 | -10.2 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 2.111 | 2.148 | 2.35 | 2.35 | -10.2 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 1.904 | 1.587 | 2.35 | 2.35 | -18.98 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 1.904 | 1.587 | 2.35 | 2.35 | -18.98 | passed |

### DM[0]

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.515 | 3.641 | -44.12 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 6.147 | 3.641 | -40.77 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### DM[1]

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 4.835 | 3.641 | -24.7 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 4.514 | 3.641 | -19.35 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### DM[2]

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.624 | 3.641 | -45.04 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 6.255 | 3.641 | -41.8 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### ENABLE_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 19.11 | 14.72 | -22.96 | 12.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, rise) | 13.26 | 14.72 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, rise) | no | yes |
| fall_capacitance | 17.26 | 14.72 | -14.72 | 12.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | 13.26 | 14.72 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 14.79 | 14.53 | 14.72 | 14.75 | 0.4483 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 12.37 | 12.26 | 12.81 | 12.69 | -3.429 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.76 | 11.2 | 12.81 | 12.69 | -16.02 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.76 | 11.2 | 12.81 | 12.69 | -16.02 | passed |

### ENABLE_INP_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 12.6 | 8.228 | -34.71 | 8.228 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 8.228 | 8.228 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 12.01 | 8.23 | -31.45 | 8.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 8.23 | 8.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.161 | 8.928 | 8.228 | 8.244 | 11.34 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.161 | 8.928 | 8.228 | 8.244 | 11.34 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 7.16 | 7.131 | 8.23 | 8.243 | -13 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 7.16 | 7.131 | 8.23 | 8.243 | -13 | passed |

### ENABLE_VDDA_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 33.09 | 12.01 | -63.72 | 11.38 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 11.69 | 12.01 (ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 32.93 | 12.01 | -63.53 | 11.38 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 11.69 | 12.01 (ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 11.07 | 11.46 | 12.01 | 12.03 | -7.78 | passed |
| rise | settled against C | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 11.07 | 11.46 | 12.01 | 12.03 | -7.78 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.35 | 10.66 | 11.38 | 11.38 | -9.054 | passed |
| fall | settled against C | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.34 | 10.58 | 12.01 | 12.03 | -13.85 | passed |

### ENABLE_VDDIO

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 52.52 | 8.538 | -83.75 | 7.867 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 8.165 | 8.538 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 51.41 | 8.537 | -83.39 | 7.867 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 8.165 | 8.537 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=1,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 8.447 | 8.495 | 8.538 | 8.58 | -1.069 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 8.428 | 8.44 | 7.867 | 7.951 | 7.136 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 6.726 | 6.716 | 7.867 | 7.951 | -14.5 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 6.726 | 6.716 | 7.867 | 7.951 | -14.5 | passed |

### ENABLE_VSWITCH_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 28.24 | 10.54 | -62.7 | 9.905 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 10.22 | 10.54 (ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 28.24 | 10.54 | -62.69 | 9.905 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 10.22 | 10.54 (ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.597 | 9.759 | 10.54 | 10.56 | -8.915 | passed |
| rise | settled against C | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.597 | 9.759 | 10.54 | 10.56 | -8.915 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.093 | 9.341 | 9.905 | 9.905 | -8.191 | passed |
| fall | settled against C | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.092 | 9.246 | 10.54 | 10.56 | -13.7 | passed |

### HLD_H_N

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 5.65 | 5.123 | -9.327 | 3.784 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 4.454 | 5.123 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 5.053 | 5.123 | 1.385 | 3.786 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 4.455 | 5.123 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | yes | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 4.531 | 4.495 | 5.123 | 5.123 | -11.55 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 4.247 | 4.214 | 3.784 | 3.745 | 12.23 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.741 | 3.652 | 5.123 | 5.123 | -26.97 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.188 | 3.21 | 3.786 | 3.745 | -15.78 | passed |

### HLD_OVR

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 7.059 | 3.641 | -48.43 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 6.701 | 3.641 | -45.67 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### IB_MODE_SEL

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 5.502 | 3.641 | -33.83 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 5.179 | 3.641 | -29.7 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### INP_DIS

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.821 | 3.641 | -46.63 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 6.458 | 3.641 | -43.63 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### OE_N

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 25.2 | 8.884 | -64.75 | 8.884 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 8.884 | 8.884 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 24.02 | 8.884 | -63.01 | 8.884 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 8.884 | 8.884 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 8.613 | 9.106 | 8.884 | 8.884 | -3.048 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 8.613 | 9.106 | 8.884 | 8.884 | -3.048 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 7.236 | 7.374 | 8.884 | 8.884 | -18.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | 7.236 | 7.374 | 8.884 | 8.884 | -18.55 | passed |

### OUT

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 37.42 | 11.23 | -69.98 | 11.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | 11.23 | 11.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 36.17 | 11.23 | -68.94 | 11.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | 11.23 | 11.23 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.94 | 11.45 | 11.23 | 11.23 | -2.576 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0 | 10.94 | 11.45 | 11.23 | 11.23 | -2.576 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.187 | 9.667 | 11.23 | 11.23 | -18.23 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,PAD=0,SLOW=0,VTRIP_SEL=0 | 9.187 | 9.667 | 11.23 | 11.23 | -18.23 | passed |

### PAD

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 1117 | 608.3 | -45.55 | 571.6 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | 588.5 | 608.3 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | 407.6 | 424.6 | 571.8 | 578.3 | -28.72 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 414.2 | 430.9 | 571.8 | 578.3 | -27.57 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | 474.3 | 464.9 | 571.6 | 578.2 | -17.03 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 479.4 | 470.3 | 571.6 | 578.2 | -16.13 | passed |

### PAD_A_ESD_0_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 571.6 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | 588.8 | 608.3 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 196.3 | 177.2 | 571.8 | 578.3 | -65.66 | failed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | 194.3 | 177.2 | 571.8 | 578.3 | -66.01 | failed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 213.5 | 209.6 | 608.3 | 611 | -64.9 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | 209.5 | 206.4 | 571.6 | 578.2 | -63.36 | passed |

### PAD_A_ESD_1_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 571.6 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | 588.8 | 608.3 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 196.3 | 177.2 | 571.8 | 578.3 | -65.66 | failed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | 194.3 | 177.2 | 571.8 | 578.3 | -66.01 | failed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 213.5 | 209.6 | 608.3 | 611 | -64.9 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | 209.5 | 206.4 | 571.6 | 578.2 | -63.36 | passed |

### PAD_A_NOESD_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 0 (library default) | 608.3 | unbounded (shipped 0) | 571.6 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, fall) | 590.8 | 608.3 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0, rise) | yes | no |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | 407.6 | 424.6 | 571.8 | 578.3 | -28.72 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 413.6 | 430.4 | 571.8 | 578.3 | -27.67 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | 474.3 | 464.9 | 571.6 | 578.2 | -17.03 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0 | 479.4 | 470.3 | 571.6 | 578.2 | -16.13 | passed |

### SLOW

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 14.24 | 3.641 | -74.44 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0, rise) | no | yes |
| fall_capacitance | 13.99 | 3.641 | -73.98 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,VTRIP_SEL=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

### VTRIP_SEL

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 6.908 | 3.641 | -47.3 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0, rise) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0, rise) | no | yes |
| fall_capacitance | 6.543 | 3.641 | -44.36 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0, fall) | 3.641 | 3.641 (ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| rise | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0 | 3.27 | 3.147 | 3.641 | 3.641 | -10.19 | passed |
| fall | CR against Cpred | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |
| fall | settled against C | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0 | 3.074 | 3.033 | 3.641 | 3.641 | -15.55 | passed |

## Pins and states left out

Every pin in the plan has at least one measured state.

These states are left out of the measurement.

| Pin | State | Reason |
|---|---|---|
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=1,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 2048 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=0,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=1,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | driven at this combination, which stands for 4194304 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=0,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=1,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=1,OE_N=0,OUT=1,SLOW=0,VTRIP_SEL=0 | driven at this combination, which stands for 1024 undecided combinations, so none of them is measured |
| ENABLE_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | failed: ngspice failed in /work/main/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part181: exit -15 |
| ENABLE_INP_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=1,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,PAD=0,SLOW=0,VTRIP_SEL=0 | failed: ngspice failed in /work/main/build/gpiov2_tt/jobs/sky130_fd_io__top_gpiov2__tt__resistor__part170: exit -15 |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD [ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_0_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_0_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -7.39e-08 C has the wrong sign for the edge |
| PAD_A_ESD_1_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_ESD_1_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -6.576e-10 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt, resistor bench: rise at 3.0006e-05 s: charge -1.135e-07 C has the wrong sign for the edge |
| PAD_A_NOESD_H | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | failed: sky130_fd_io__top_gpiov2 PAD_A_NOESD_H [ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=1,IB_MODE_SEL=0,INP_DIS=0,OE_N=0,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0] at tt: rise: charge -2.547e-09 C has the wrong sign for the edge |

## Side inputs and alias groups

| Pin | Side inputs | States measured |
|---|---|---|
| AMUXBUS_A | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 1 |
| AMUXBUS_B | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 1 |
| ANALOG_EN | ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ANALOG_POL | ANALOG_EN, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ANALOG_SEL | ANALOG_EN, ANALOG_POL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[0] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[1] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| DM[2] | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 1 |
| ENABLE_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, PAD, SLOW, VTRIP_SEL | 3 |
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
| PAD | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 59 |
| PAD_A_ESD_0_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 45 |
| PAD_A_ESD_1_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 45 |
| PAD_A_NOESD_H | ANALOG_EN, ANALOG_POL, ANALOG_SEL, DM[0], DM[1], DM[2], ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H, HLD_H_N, HLD_OVR, IB_MODE_SEL, INP_DIS, OE_N, OUT, SLOW, VTRIP_SEL | 44 |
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
| AMUXBUS_A | 1 | 1,074,003,968 | 1 | 0 |
| AMUXBUS_B | 1 | 1,074,003,968 | 1 | 0 |
| ANALOG_EN | 537,133,056 | 537,133,056 | 1 | 0 |
| ANALOG_POL | 537,133,056 | 537,133,056 | 1 | 0 |
| ANALOG_SEL | 537,133,056 | 537,133,056 | 1 | 0 |
| DM[0] | 537,133,056 | 537,133,056 | 1 | 0 |
| DM[1] | 537,133,056 | 537,133,056 | 1 | 0 |
| DM[2] | 537,133,056 | 537,133,056 | 1 | 0 |
| ENABLE_H | 1,074,003,968 | 1,074,003,968 | 4 | 0 |
| ENABLE_INP_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| ENABLE_VDDA_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| ENABLE_VDDIO | 1,074,003,968 | 1,074,003,968 | 9 | 6 |
| ENABLE_VSWITCH_H | 1,074,003,968 | 1,074,003,968 | 2 | 0 |
| HLD_H_N | 524,288 | 524,288 | 2 | 0 |
| HLD_OVR | 1,074,003,968 | 1,074,003,968 | 1 | 0 |
| IB_MODE_SEL | 537,133,056 | 537,133,056 | 1 | 0 |
| INP_DIS | 537,133,056 | 537,133,056 | 1 | 0 |
| OE_N | 537,133,056 | 537,133,056 | 1 | 0 |
| OUT | 537,133,056 | 537,133,056 | 1 | 0 |
| PAD | 1,074,003,968 | 1,074,003,968 | 117 | 62 |
| PAD_A_ESD_0_H | 1,074,003,968 | 1,074,003,968 | 107 | 50 |
| PAD_A_ESD_1_H | 1,074,003,968 | 1,074,003,968 | 107 | 50 |
| PAD_A_NOESD_H | 1,074,003,968 | 1,074,003,968 | 106 | 49 |
| SLOW | 537,133,056 | 537,133,056 | 1 | 0 |
| VTRIP_SEL | 537,133,056 | 537,133,056 | 1 | 0 |

## Members of the largest groups

Two members of each of the largest groups are measured as probes of their own. Their charge-bench C must agree within 0.5% for the group's merging to hold.

| Pin | Combinations | Edge | First member | C (fF) | Second member | C (fF) | Gap (%) | Within 0.5% |
|---|---|---|---|---|---|---|---|---|
| PAD | 905,969,664 | rise | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 571.8 | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | 6.191 | no |
| PAD | 905,969,664 | fall | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=0,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=1,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 571.6 | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=0,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=1,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | 6.209 | no |
| PAD | 4,194,304 | rise | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | 0.00003344 | yes |
| PAD | 4,194,304 | fall | ANALOG_EN=0,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | ANALOG_EN=1,ANALOG_POL=0,ANALOG_SEL=0,DM[0]=1,DM[1]=0,DM[2]=0,ENABLE_H=1,ENABLE_INP_H=0,ENABLE_VDDA_H=1,ENABLE_VDDIO=0,ENABLE_VSWITCH_H=0,HLD_H_N=0,HLD_OVR=0,IB_MODE_SEL=0,INP_DIS=0,OE_N=1,OUT=0,SLOW=0,VTRIP_SEL=0,DM[2]@hold=1,DM[1]@hold=0,DM[0]@hold=1,OE_N@hold=0,OUT@hold=0,SLOW@hold=0,INP_DIS@hold=0,VTRIP_SEL@hold=0,IB_MODE_SEL@hold=0,ANALOG_EN@hold=0,ANALOG_SEL@hold=0,ANALOG_POL@hold=0 | 608.3 | 0.00001583 | yes |

## Error histogram

The histogram plots the error of 43 figures in bins of 10%, and leaves out 3 figures whose shipped value is 0. 0 figures above 100% are drawn in the bin just above 100%.

![error histogram of sky130_fd_io__top_gpiov2 at tt](sky130_fd_io__top_gpiov2__tt_histogram.png)
