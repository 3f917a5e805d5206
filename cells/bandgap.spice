* ---------------------------------------------------------------------------
* bandgap.spice     3.3 V bandgap reference
* ---------------------------------------------------------------------------
* Unit counts and the rppd unit are those of design/bandgap_values.tcl. The
* resistor chains were typed out by a short Tcl loop from those counts, and
* the test units-cell checks them against the file.

.subckt bandgap vdd vss vref

* ---- bipolar pair, Q1 36 units and Q2 288 units ---------------------------
XQ      q1    q2    vss   npn_array

* ---- amplifier and pass follower -------------------------------------------
* The R2/R3 junction goes to the inverting input, because the follower
* does not invert.
XAMP    vdd   vss   q1    r23   vref  pg    nb    pb    pt    ncas  pcas  bandgap_amp

* ---- start-up -------------------------------------------------------------
XSTART  vdd   vss   q1    core  vref  pg    pb    pt    bandgap_startup

* ---- R4, output to core node, 20 units ------------------------------------
XR4_1    vref    r4_1    vss  rppd w=1u l=8u b=0
XR4_2    r4_1    r4_2    vss  rppd w=1u l=8u b=0
XR4_3    r4_2    r4_3    vss  rppd w=1u l=8u b=0
XR4_4    r4_3    r4_4    vss  rppd w=1u l=8u b=0
XR4_5    r4_4    r4_5    vss  rppd w=1u l=8u b=0
XR4_6    r4_5    r4_6    vss  rppd w=1u l=8u b=0
XR4_7    r4_6    r4_7    vss  rppd w=1u l=8u b=0
XR4_8    r4_7    r4_8    vss  rppd w=1u l=8u b=0
XR4_9    r4_8    r4_9    vss  rppd w=1u l=8u b=0
XR4_10   r4_9    r4_10   vss  rppd w=1u l=8u b=0
XR4_11   r4_10   r4_11   vss  rppd w=1u l=8u b=0
XR4_12   r4_11   r4_12   vss  rppd w=1u l=8u b=0
XR4_13   r4_12   r4_13   vss  rppd w=1u l=8u b=0
XR4_14   r4_13   r4_14   vss  rppd w=1u l=8u b=0
XR4_15   r4_14   r4_15   vss  rppd w=1u l=8u b=0
XR4_16   r4_15   r4_16   vss  rppd w=1u l=8u b=0
XR4_17   r4_16   r4_17   vss  rppd w=1u l=8u b=0
XR4_18   r4_17   r4_18   vss  rppd w=1u l=8u b=0
XR4_19   r4_18   r4_19   vss  rppd w=1u l=8u b=0
XR4_20   r4_19   core    vss  rppd w=1u l=8u b=0

* ---- R5, core node to vss, 105 units --------------------------------------
XR5_1    core    r5_1    vss  rppd w=1u l=8u b=0
XR5_2    r5_1    r5_2    vss  rppd w=1u l=8u b=0
XR5_3    r5_2    r5_3    vss  rppd w=1u l=8u b=0
XR5_4    r5_3    r5_4    vss  rppd w=1u l=8u b=0
XR5_5    r5_4    r5_5    vss  rppd w=1u l=8u b=0
XR5_6    r5_5    r5_6    vss  rppd w=1u l=8u b=0
XR5_7    r5_6    r5_7    vss  rppd w=1u l=8u b=0
XR5_8    r5_7    r5_8    vss  rppd w=1u l=8u b=0
XR5_9    r5_8    r5_9    vss  rppd w=1u l=8u b=0
XR5_10   r5_9    r5_10   vss  rppd w=1u l=8u b=0
XR5_11   r5_10   r5_11   vss  rppd w=1u l=8u b=0
XR5_12   r5_11   r5_12   vss  rppd w=1u l=8u b=0
XR5_13   r5_12   r5_13   vss  rppd w=1u l=8u b=0
XR5_14   r5_13   r5_14   vss  rppd w=1u l=8u b=0
XR5_15   r5_14   r5_15   vss  rppd w=1u l=8u b=0
XR5_16   r5_15   r5_16   vss  rppd w=1u l=8u b=0
XR5_17   r5_16   r5_17   vss  rppd w=1u l=8u b=0
XR5_18   r5_17   r5_18   vss  rppd w=1u l=8u b=0
XR5_19   r5_18   r5_19   vss  rppd w=1u l=8u b=0
XR5_20   r5_19   r5_20   vss  rppd w=1u l=8u b=0
XR5_21   r5_20   r5_21   vss  rppd w=1u l=8u b=0
XR5_22   r5_21   r5_22   vss  rppd w=1u l=8u b=0
XR5_23   r5_22   r5_23   vss  rppd w=1u l=8u b=0
XR5_24   r5_23   r5_24   vss  rppd w=1u l=8u b=0
XR5_25   r5_24   r5_25   vss  rppd w=1u l=8u b=0
XR5_26   r5_25   r5_26   vss  rppd w=1u l=8u b=0
XR5_27   r5_26   r5_27   vss  rppd w=1u l=8u b=0
XR5_28   r5_27   r5_28   vss  rppd w=1u l=8u b=0
XR5_29   r5_28   r5_29   vss  rppd w=1u l=8u b=0
XR5_30   r5_29   r5_30   vss  rppd w=1u l=8u b=0
XR5_31   r5_30   r5_31   vss  rppd w=1u l=8u b=0
XR5_32   r5_31   r5_32   vss  rppd w=1u l=8u b=0
XR5_33   r5_32   r5_33   vss  rppd w=1u l=8u b=0
XR5_34   r5_33   r5_34   vss  rppd w=1u l=8u b=0
XR5_35   r5_34   r5_35   vss  rppd w=1u l=8u b=0
XR5_36   r5_35   r5_36   vss  rppd w=1u l=8u b=0
XR5_37   r5_36   r5_37   vss  rppd w=1u l=8u b=0
XR5_38   r5_37   r5_38   vss  rppd w=1u l=8u b=0
XR5_39   r5_38   r5_39   vss  rppd w=1u l=8u b=0
XR5_40   r5_39   r5_40   vss  rppd w=1u l=8u b=0
XR5_41   r5_40   r5_41   vss  rppd w=1u l=8u b=0
XR5_42   r5_41   r5_42   vss  rppd w=1u l=8u b=0
XR5_43   r5_42   r5_43   vss  rppd w=1u l=8u b=0
XR5_44   r5_43   r5_44   vss  rppd w=1u l=8u b=0
XR5_45   r5_44   r5_45   vss  rppd w=1u l=8u b=0
XR5_46   r5_45   r5_46   vss  rppd w=1u l=8u b=0
XR5_47   r5_46   r5_47   vss  rppd w=1u l=8u b=0
XR5_48   r5_47   r5_48   vss  rppd w=1u l=8u b=0
XR5_49   r5_48   r5_49   vss  rppd w=1u l=8u b=0
XR5_50   r5_49   r5_50   vss  rppd w=1u l=8u b=0
XR5_51   r5_50   r5_51   vss  rppd w=1u l=8u b=0
XR5_52   r5_51   r5_52   vss  rppd w=1u l=8u b=0
XR5_53   r5_52   r5_53   vss  rppd w=1u l=8u b=0
XR5_54   r5_53   r5_54   vss  rppd w=1u l=8u b=0
XR5_55   r5_54   r5_55   vss  rppd w=1u l=8u b=0
XR5_56   r5_55   r5_56   vss  rppd w=1u l=8u b=0
XR5_57   r5_56   r5_57   vss  rppd w=1u l=8u b=0
XR5_58   r5_57   r5_58   vss  rppd w=1u l=8u b=0
XR5_59   r5_58   r5_59   vss  rppd w=1u l=8u b=0
XR5_60   r5_59   r5_60   vss  rppd w=1u l=8u b=0
XR5_61   r5_60   r5_61   vss  rppd w=1u l=8u b=0
XR5_62   r5_61   r5_62   vss  rppd w=1u l=8u b=0
XR5_63   r5_62   r5_63   vss  rppd w=1u l=8u b=0
XR5_64   r5_63   r5_64   vss  rppd w=1u l=8u b=0
XR5_65   r5_64   r5_65   vss  rppd w=1u l=8u b=0
XR5_66   r5_65   r5_66   vss  rppd w=1u l=8u b=0
XR5_67   r5_66   r5_67   vss  rppd w=1u l=8u b=0
XR5_68   r5_67   r5_68   vss  rppd w=1u l=8u b=0
XR5_69   r5_68   r5_69   vss  rppd w=1u l=8u b=0
XR5_70   r5_69   r5_70   vss  rppd w=1u l=8u b=0
XR5_71   r5_70   r5_71   vss  rppd w=1u l=8u b=0
XR5_72   r5_71   r5_72   vss  rppd w=1u l=8u b=0
XR5_73   r5_72   r5_73   vss  rppd w=1u l=8u b=0
XR5_74   r5_73   r5_74   vss  rppd w=1u l=8u b=0
XR5_75   r5_74   r5_75   vss  rppd w=1u l=8u b=0
XR5_76   r5_75   r5_76   vss  rppd w=1u l=8u b=0
XR5_77   r5_76   r5_77   vss  rppd w=1u l=8u b=0
XR5_78   r5_77   r5_78   vss  rppd w=1u l=8u b=0
XR5_79   r5_78   r5_79   vss  rppd w=1u l=8u b=0
XR5_80   r5_79   r5_80   vss  rppd w=1u l=8u b=0
XR5_81   r5_80   r5_81   vss  rppd w=1u l=8u b=0
XR5_82   r5_81   r5_82   vss  rppd w=1u l=8u b=0
XR5_83   r5_82   r5_83   vss  rppd w=1u l=8u b=0
XR5_84   r5_83   r5_84   vss  rppd w=1u l=8u b=0
XR5_85   r5_84   r5_85   vss  rppd w=1u l=8u b=0
XR5_86   r5_85   r5_86   vss  rppd w=1u l=8u b=0
XR5_87   r5_86   r5_87   vss  rppd w=1u l=8u b=0
XR5_88   r5_87   r5_88   vss  rppd w=1u l=8u b=0
XR5_89   r5_88   r5_89   vss  rppd w=1u l=8u b=0
XR5_90   r5_89   r5_90   vss  rppd w=1u l=8u b=0
XR5_91   r5_90   r5_91   vss  rppd w=1u l=8u b=0
XR5_92   r5_91   r5_92   vss  rppd w=1u l=8u b=0
XR5_93   r5_92   r5_93   vss  rppd w=1u l=8u b=0
XR5_94   r5_93   r5_94   vss  rppd w=1u l=8u b=0
XR5_95   r5_94   r5_95   vss  rppd w=1u l=8u b=0
XR5_96   r5_95   r5_96   vss  rppd w=1u l=8u b=0
XR5_97   r5_96   r5_97   vss  rppd w=1u l=8u b=0
XR5_98   r5_97   r5_98   vss  rppd w=1u l=8u b=0
XR5_99   r5_98   r5_99   vss  rppd w=1u l=8u b=0
XR5_100  r5_99   r5_100  vss  rppd w=1u l=8u b=0
XR5_101  r5_100  r5_101  vss  rppd w=1u l=8u b=0
XR5_102  r5_101  r5_102  vss  rppd w=1u l=8u b=0
XR5_103  r5_102  r5_103  vss  rppd w=1u l=8u b=0
XR5_104  r5_103  r5_104  vss  rppd w=1u l=8u b=0
XR5_105  r5_104  vss     vss  rppd w=1u l=8u b=0

* ---- R1, core node to Q1, 39 units ----------------------------------------
XR1_1    core    r1_1    vss  rppd w=1u l=8u b=0
XR1_2    r1_1    r1_2    vss  rppd w=1u l=8u b=0
XR1_3    r1_2    r1_3    vss  rppd w=1u l=8u b=0
XR1_4    r1_3    r1_4    vss  rppd w=1u l=8u b=0
XR1_5    r1_4    r1_5    vss  rppd w=1u l=8u b=0
XR1_6    r1_5    r1_6    vss  rppd w=1u l=8u b=0
XR1_7    r1_6    r1_7    vss  rppd w=1u l=8u b=0
XR1_8    r1_7    r1_8    vss  rppd w=1u l=8u b=0
XR1_9    r1_8    r1_9    vss  rppd w=1u l=8u b=0
XR1_10   r1_9    r1_10   vss  rppd w=1u l=8u b=0
XR1_11   r1_10   r1_11   vss  rppd w=1u l=8u b=0
XR1_12   r1_11   r1_12   vss  rppd w=1u l=8u b=0
XR1_13   r1_12   r1_13   vss  rppd w=1u l=8u b=0
XR1_14   r1_13   r1_14   vss  rppd w=1u l=8u b=0
XR1_15   r1_14   r1_15   vss  rppd w=1u l=8u b=0
XR1_16   r1_15   r1_16   vss  rppd w=1u l=8u b=0
XR1_17   r1_16   r1_17   vss  rppd w=1u l=8u b=0
XR1_18   r1_17   r1_18   vss  rppd w=1u l=8u b=0
XR1_19   r1_18   r1_19   vss  rppd w=1u l=8u b=0
XR1_20   r1_19   r1_20   vss  rppd w=1u l=8u b=0
XR1_21   r1_20   r1_21   vss  rppd w=1u l=8u b=0
XR1_22   r1_21   r1_22   vss  rppd w=1u l=8u b=0
XR1_23   r1_22   r1_23   vss  rppd w=1u l=8u b=0
XR1_24   r1_23   r1_24   vss  rppd w=1u l=8u b=0
XR1_25   r1_24   r1_25   vss  rppd w=1u l=8u b=0
XR1_26   r1_25   r1_26   vss  rppd w=1u l=8u b=0
XR1_27   r1_26   r1_27   vss  rppd w=1u l=8u b=0
XR1_28   r1_27   r1_28   vss  rppd w=1u l=8u b=0
XR1_29   r1_28   r1_29   vss  rppd w=1u l=8u b=0
XR1_30   r1_29   r1_30   vss  rppd w=1u l=8u b=0
XR1_31   r1_30   r1_31   vss  rppd w=1u l=8u b=0
XR1_32   r1_31   r1_32   vss  rppd w=1u l=8u b=0
XR1_33   r1_32   r1_33   vss  rppd w=1u l=8u b=0
XR1_34   r1_33   r1_34   vss  rppd w=1u l=8u b=0
XR1_35   r1_34   r1_35   vss  rppd w=1u l=8u b=0
XR1_36   r1_35   r1_36   vss  rppd w=1u l=8u b=0
XR1_37   r1_36   r1_37   vss  rppd w=1u l=8u b=0
XR1_38   r1_37   r1_38   vss  rppd w=1u l=8u b=0
XR1_39   r1_38   q1      vss  rppd w=1u l=8u b=0

* ---- R3, core node to the R2/R3 junction, 39 units ------------------------
XR3_1    core    r3_1    vss  rppd w=1u l=8u b=0
XR3_2    r3_1    r3_2    vss  rppd w=1u l=8u b=0
XR3_3    r3_2    r3_3    vss  rppd w=1u l=8u b=0
XR3_4    r3_3    r3_4    vss  rppd w=1u l=8u b=0
XR3_5    r3_4    r3_5    vss  rppd w=1u l=8u b=0
XR3_6    r3_5    r3_6    vss  rppd w=1u l=8u b=0
XR3_7    r3_6    r3_7    vss  rppd w=1u l=8u b=0
XR3_8    r3_7    r3_8    vss  rppd w=1u l=8u b=0
XR3_9    r3_8    r3_9    vss  rppd w=1u l=8u b=0
XR3_10   r3_9    r3_10   vss  rppd w=1u l=8u b=0
XR3_11   r3_10   r3_11   vss  rppd w=1u l=8u b=0
XR3_12   r3_11   r3_12   vss  rppd w=1u l=8u b=0
XR3_13   r3_12   r3_13   vss  rppd w=1u l=8u b=0
XR3_14   r3_13   r3_14   vss  rppd w=1u l=8u b=0
XR3_15   r3_14   r3_15   vss  rppd w=1u l=8u b=0
XR3_16   r3_15   r3_16   vss  rppd w=1u l=8u b=0
XR3_17   r3_16   r3_17   vss  rppd w=1u l=8u b=0
XR3_18   r3_17   r3_18   vss  rppd w=1u l=8u b=0
XR3_19   r3_18   r3_19   vss  rppd w=1u l=8u b=0
XR3_20   r3_19   r3_20   vss  rppd w=1u l=8u b=0
XR3_21   r3_20   r3_21   vss  rppd w=1u l=8u b=0
XR3_22   r3_21   r3_22   vss  rppd w=1u l=8u b=0
XR3_23   r3_22   r3_23   vss  rppd w=1u l=8u b=0
XR3_24   r3_23   r3_24   vss  rppd w=1u l=8u b=0
XR3_25   r3_24   r3_25   vss  rppd w=1u l=8u b=0
XR3_26   r3_25   r3_26   vss  rppd w=1u l=8u b=0
XR3_27   r3_26   r3_27   vss  rppd w=1u l=8u b=0
XR3_28   r3_27   r3_28   vss  rppd w=1u l=8u b=0
XR3_29   r3_28   r3_29   vss  rppd w=1u l=8u b=0
XR3_30   r3_29   r3_30   vss  rppd w=1u l=8u b=0
XR3_31   r3_30   r3_31   vss  rppd w=1u l=8u b=0
XR3_32   r3_31   r3_32   vss  rppd w=1u l=8u b=0
XR3_33   r3_32   r3_33   vss  rppd w=1u l=8u b=0
XR3_34   r3_33   r3_34   vss  rppd w=1u l=8u b=0
XR3_35   r3_34   r3_35   vss  rppd w=1u l=8u b=0
XR3_36   r3_35   r3_36   vss  rppd w=1u l=8u b=0
XR3_37   r3_36   r3_37   vss  rppd w=1u l=8u b=0
XR3_38   r3_37   r3_38   vss  rppd w=1u l=8u b=0
XR3_39   r3_38   r23     vss  rppd w=1u l=8u b=0

* ---- R2, R2/R3 junction to Q2, 9 units ------------------------------------
XR2_1    r23     r2_1    vss  rppd w=1u l=8u b=0
XR2_2    r2_1    r2_2    vss  rppd w=1u l=8u b=0
XR2_3    r2_2    r2_3    vss  rppd w=1u l=8u b=0
XR2_4    r2_3    r2_4    vss  rppd w=1u l=8u b=0
XR2_5    r2_4    r2_5    vss  rppd w=1u l=8u b=0
XR2_6    r2_5    r2_6    vss  rppd w=1u l=8u b=0
XR2_7    r2_6    r2_7    vss  rppd w=1u l=8u b=0
XR2_8    r2_7    r2_8    vss  rppd w=1u l=8u b=0
XR2_9    r2_8    q2      vss  rppd w=1u l=8u b=0

.ends
