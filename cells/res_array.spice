* res_array.spice  Interdigitated res_high_po array of the bandgap core
* Written by tapsor.netlist from the design (a = 14, b = 138, tap units = 24, 7 x 44 positions); do not edit.

* R1 = R1a + R1b and R2 = R2a + R2b are b units each with the op-amp tap t
* units from the emitter end, and R3 is a units. Every chain is listed in the
* order the layout walks it, and every dummy has both terminals on vss.
.subckt res_array vref tap1 e1 tap2 y e2 vss
* R1a
XR1a_1 vref r1a_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_4 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_5 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_6 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_7 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_8 r1a_7 r1a_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_9 r1a_8 r1a_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_10 r1a_9 r1a_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_11 r1a_10 r1a_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_12 r1a_11 r1a_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_13 r1a_12 r1a_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_14 r1a_13 r1a_14 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_15 r1a_14 r1a_15 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_16 r1a_15 r1a_16 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_17 r1a_16 r1a_17 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_18 r1a_17 r1a_18 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_19 r1a_18 r1a_19 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_20 r1a_19 r1a_20 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_21 r1a_20 r1a_21 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_22 r1a_21 r1a_22 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_23 r1a_22 r1a_23 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_24 r1a_23 r1a_24 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_25 r1a_24 r1a_25 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_26 r1a_25 r1a_26 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_27 r1a_26 r1a_27 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_28 r1a_27 r1a_28 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_29 r1a_28 r1a_29 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_30 r1a_29 r1a_30 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_31 r1a_30 r1a_31 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_32 r1a_31 r1a_32 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_33 r1a_32 r1a_33 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_34 r1a_33 r1a_34 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_35 r1a_34 r1a_35 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_36 r1a_35 r1a_36 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_37 r1a_36 r1a_37 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_38 r1a_37 r1a_38 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_39 r1a_38 r1a_39 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_40 r1a_39 r1a_40 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_41 r1a_40 r1a_41 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_42 r1a_41 r1a_42 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_43 r1a_42 r1a_43 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_44 r1a_43 r1a_44 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_45 r1a_44 r1a_45 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_46 r1a_45 r1a_46 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_47 r1a_46 r1a_47 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_48 r1a_47 r1a_48 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_49 r1a_48 r1a_49 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_50 r1a_49 r1a_50 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_51 r1a_50 r1a_51 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_52 r1a_51 r1a_52 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_53 r1a_52 r1a_53 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_54 r1a_53 r1a_54 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_55 r1a_54 r1a_55 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_56 r1a_55 r1a_56 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_57 r1a_56 r1a_57 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_58 r1a_57 r1a_58 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_59 r1a_58 r1a_59 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_60 r1a_59 r1a_60 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_61 r1a_60 r1a_61 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_62 r1a_61 r1a_62 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_63 r1a_62 r1a_63 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_64 r1a_63 r1a_64 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_65 r1a_64 r1a_65 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_66 r1a_65 r1a_66 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_67 r1a_66 r1a_67 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_68 r1a_67 r1a_68 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_69 r1a_68 r1a_69 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_70 r1a_69 r1a_70 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_71 r1a_70 r1a_71 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_72 r1a_71 r1a_72 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_73 r1a_72 r1a_73 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_74 r1a_73 r1a_74 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_75 r1a_74 r1a_75 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_76 r1a_75 r1a_76 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_77 r1a_76 r1a_77 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_78 r1a_77 r1a_78 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_79 r1a_78 r1a_79 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_80 r1a_79 r1a_80 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_81 r1a_80 r1a_81 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_82 r1a_81 r1a_82 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_83 r1a_82 r1a_83 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_84 r1a_83 r1a_84 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_85 r1a_84 r1a_85 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_86 r1a_85 r1a_86 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_87 r1a_86 r1a_87 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_88 r1a_87 r1a_88 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_89 r1a_88 r1a_89 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_90 r1a_89 r1a_90 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_91 r1a_90 r1a_91 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_92 r1a_91 r1a_92 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_93 r1a_92 r1a_93 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_94 r1a_93 r1a_94 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_95 r1a_94 r1a_95 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_96 r1a_95 r1a_96 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_97 r1a_96 r1a_97 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_98 r1a_97 r1a_98 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_99 r1a_98 r1a_99 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_100 r1a_99 r1a_100 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_101 r1a_100 r1a_101 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_102 r1a_101 r1a_102 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_103 r1a_102 r1a_103 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_104 r1a_103 r1a_104 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_105 r1a_104 r1a_105 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_106 r1a_105 r1a_106 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_107 r1a_106 r1a_107 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_108 r1a_107 r1a_108 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_109 r1a_108 r1a_109 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_110 r1a_109 r1a_110 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_111 r1a_110 r1a_111 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_112 r1a_111 r1a_112 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_113 r1a_112 r1a_113 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1a_114 r1a_113 tap1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
* R1b
XR1b_1 e1 r1b_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_4 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_5 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_6 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_7 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_8 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_9 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_10 r1b_9 r1b_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_11 r1b_10 r1b_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_12 r1b_11 r1b_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_13 r1b_12 r1b_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_14 r1b_13 r1b_14 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_15 r1b_14 r1b_15 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_16 r1b_15 r1b_16 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_17 r1b_16 r1b_17 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_18 r1b_17 r1b_18 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_19 r1b_18 r1b_19 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_20 r1b_19 r1b_20 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_21 r1b_20 r1b_21 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_22 r1b_21 r1b_22 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_23 r1b_22 r1b_23 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR1b_24 r1b_23 tap1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
* R2a
XR2a_1 vref r2a_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_4 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_5 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_6 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_7 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_8 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_9 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_12 r2a_11 r2a_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_13 r2a_12 r2a_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_14 r2a_13 r2a_14 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_15 r2a_14 r2a_15 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_16 r2a_15 r2a_16 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_17 r2a_16 r2a_17 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_18 r2a_17 r2a_18 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_19 r2a_18 r2a_19 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_20 r2a_19 r2a_20 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_21 r2a_20 r2a_21 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_22 r2a_21 r2a_22 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_23 r2a_22 r2a_23 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_24 r2a_23 r2a_24 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_25 r2a_24 r2a_25 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_26 r2a_25 r2a_26 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_27 r2a_26 r2a_27 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_28 r2a_27 r2a_28 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_29 r2a_28 r2a_29 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_30 r2a_29 r2a_30 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_31 r2a_30 r2a_31 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_32 r2a_31 r2a_32 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_33 r2a_32 r2a_33 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_34 r2a_33 r2a_34 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_35 r2a_34 r2a_35 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_36 r2a_35 r2a_36 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_37 r2a_36 r2a_37 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_38 r2a_37 r2a_38 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_39 r2a_38 r2a_39 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_40 r2a_39 r2a_40 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_41 r2a_40 r2a_41 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_42 r2a_41 r2a_42 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_43 r2a_42 r2a_43 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_44 r2a_43 r2a_44 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_45 r2a_44 r2a_45 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_46 r2a_45 r2a_46 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_47 r2a_46 r2a_47 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_48 r2a_47 r2a_48 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_49 r2a_48 r2a_49 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_50 r2a_49 r2a_50 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_51 r2a_50 r2a_51 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_52 r2a_51 r2a_52 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_53 r2a_52 r2a_53 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_54 r2a_53 r2a_54 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_55 r2a_54 r2a_55 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_56 r2a_55 r2a_56 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_57 r2a_56 r2a_57 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_58 r2a_57 r2a_58 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_59 r2a_58 r2a_59 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_60 r2a_59 r2a_60 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_61 r2a_60 r2a_61 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_62 r2a_61 r2a_62 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_63 r2a_62 r2a_63 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_64 r2a_63 r2a_64 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_65 r2a_64 r2a_65 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_66 r2a_65 r2a_66 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_67 r2a_66 r2a_67 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_68 r2a_67 r2a_68 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_69 r2a_68 r2a_69 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_70 r2a_69 r2a_70 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_71 r2a_70 r2a_71 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_72 r2a_71 r2a_72 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_73 r2a_72 r2a_73 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_74 r2a_73 r2a_74 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_75 r2a_74 r2a_75 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_76 r2a_75 r2a_76 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_77 r2a_76 r2a_77 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_78 r2a_77 r2a_78 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_79 r2a_78 r2a_79 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_80 r2a_79 r2a_80 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_81 r2a_80 r2a_81 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_82 r2a_81 r2a_82 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_83 r2a_82 r2a_83 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_84 r2a_83 r2a_84 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_85 r2a_84 r2a_85 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_86 r2a_85 r2a_86 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_87 r2a_86 r2a_87 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_88 r2a_87 r2a_88 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_89 r2a_88 r2a_89 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_90 r2a_89 r2a_90 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_91 r2a_90 r2a_91 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_92 r2a_91 r2a_92 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_93 r2a_92 r2a_93 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_94 r2a_93 r2a_94 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_95 r2a_94 r2a_95 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_96 r2a_95 r2a_96 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_97 r2a_96 r2a_97 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_98 r2a_97 r2a_98 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_99 r2a_98 r2a_99 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_100 r2a_99 r2a_100 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_101 r2a_100 r2a_101 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_102 r2a_101 r2a_102 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_103 r2a_102 r2a_103 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_104 r2a_103 r2a_104 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_105 r2a_104 r2a_105 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_106 r2a_105 r2a_106 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_107 r2a_106 r2a_107 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_108 r2a_107 r2a_108 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_109 r2a_108 r2a_109 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_110 r2a_109 r2a_110 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_111 r2a_110 r2a_111 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_112 r2a_111 r2a_112 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_113 r2a_112 r2a_113 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2a_114 r2a_113 tap2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
* R2b
XR2b_1 y r2b_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_4 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_5 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_6 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_7 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_8 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_9 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_12 r2b_11 r2b_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_13 r2b_12 r2b_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_14 r2b_13 r2b_14 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_15 r2b_14 r2b_15 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_16 r2b_15 r2b_16 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_17 r2b_16 r2b_17 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_18 r2b_17 r2b_18 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_19 r2b_18 r2b_19 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_20 r2b_19 r2b_20 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_21 r2b_20 r2b_21 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_22 r2b_21 r2b_22 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_23 r2b_22 r2b_23 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR2b_24 r2b_23 tap2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
* R3
XR3_1 y r3_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_8 r3_7 r3_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_9 r3_8 r3_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_10 r3_9 r3_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_11 r3_10 r3_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_12 r3_11 r3_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_13 r3_12 r3_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XR3_14 r3_13 e2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
* dummies
XD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD3 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD4 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD5 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD6 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD7 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD8 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD9 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD10 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD11 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD12 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD13 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD14 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD15 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD16 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD17 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
XD18 vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.81
.ends res_array
