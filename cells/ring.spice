* ring.spice  Current-starved ring oscillator, the deglitch clock
* Written by tapsor.netlist from the design's [ring] section (5 stages, 565 resistor units); do not edit.

* VREF drives the resistor into the NMOS bias diode, and a mirror copies the
* current into the PMOS diode. Each stage is an inverter between a PMOS and
* an NMOS starve device, and two inverters square the last stage onto clk.
.subckt ring vdd vss vref clk
* bias resistor
XRB_1 vref rb_1 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_6 rb_5 rb_6 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_7 rb_6 rb_7 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_8 rb_7 rb_8 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_9 rb_8 rb_9 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_10 rb_9 rb_10 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_11 rb_10 rb_11 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_12 rb_11 rb_12 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_13 rb_12 rb_13 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_14 rb_13 rb_14 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_15 rb_14 rb_15 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_16 rb_15 rb_16 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_17 rb_16 rb_17 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_18 rb_17 rb_18 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_19 rb_18 rb_19 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_20 rb_19 rb_20 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_21 rb_20 rb_21 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_22 rb_21 rb_22 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_23 rb_22 rb_23 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_24 rb_23 rb_24 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_25 rb_24 rb_25 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_26 rb_25 rb_26 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_27 rb_26 rb_27 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_28 rb_27 rb_28 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_29 rb_28 rb_29 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_30 rb_29 rb_30 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_31 rb_30 rb_31 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_32 rb_31 rb_32 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_33 rb_32 rb_33 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_34 rb_33 rb_34 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_35 rb_34 rb_35 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_36 rb_35 rb_36 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_37 rb_36 rb_37 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_38 rb_37 rb_38 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_39 rb_38 rb_39 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_40 rb_39 rb_40 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_41 rb_40 rb_41 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_42 rb_41 rb_42 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_43 rb_42 rb_43 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_44 rb_43 rb_44 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_45 rb_44 rb_45 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_46 rb_45 rb_46 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_47 rb_46 rb_47 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_48 rb_47 rb_48 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_49 rb_48 rb_49 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_50 rb_49 rb_50 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_51 rb_50 rb_51 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_52 rb_51 rb_52 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_53 rb_52 rb_53 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_54 rb_53 rb_54 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_55 rb_54 rb_55 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_56 rb_55 rb_56 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_57 rb_56 rb_57 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_58 rb_57 rb_58 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_59 rb_58 rb_59 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_60 rb_59 rb_60 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_61 rb_60 rb_61 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_62 rb_61 rb_62 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_63 rb_62 rb_63 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_64 rb_63 rb_64 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_65 rb_64 rb_65 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_66 rb_65 rb_66 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_67 rb_66 rb_67 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_68 rb_67 rb_68 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_69 rb_68 rb_69 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_70 rb_69 rb_70 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_71 rb_70 rb_71 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_72 rb_71 rb_72 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_73 rb_72 rb_73 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_74 rb_73 rb_74 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_75 rb_74 rb_75 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_76 rb_75 rb_76 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_77 rb_76 rb_77 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_78 rb_77 rb_78 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_79 rb_78 rb_79 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_80 rb_79 rb_80 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_81 rb_80 rb_81 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_82 rb_81 rb_82 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_83 rb_82 rb_83 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_84 rb_83 rb_84 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_85 rb_84 rb_85 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_86 rb_85 rb_86 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_87 rb_86 rb_87 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_88 rb_87 rb_88 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_89 rb_88 rb_89 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_90 rb_89 rb_90 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_91 rb_90 rb_91 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_92 rb_91 rb_92 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_93 rb_92 rb_93 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_94 rb_93 rb_94 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_95 rb_94 rb_95 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_96 rb_95 rb_96 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_97 rb_96 rb_97 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_98 rb_97 rb_98 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_99 rb_98 rb_99 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_100 rb_99 rb_100 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_101 rb_100 rb_101 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_102 rb_101 rb_102 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_103 rb_102 rb_103 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_104 rb_103 rb_104 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_105 rb_104 rb_105 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_106 rb_105 rb_106 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_107 rb_106 rb_107 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_108 rb_107 rb_108 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_109 rb_108 rb_109 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_110 rb_109 rb_110 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_111 rb_110 rb_111 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_112 rb_111 rb_112 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_113 rb_112 rb_113 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_114 rb_113 rb_114 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_115 rb_114 rb_115 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_116 rb_115 rb_116 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_117 rb_116 rb_117 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_118 rb_117 rb_118 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_119 rb_118 rb_119 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_120 rb_119 rb_120 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_121 rb_120 rb_121 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_122 rb_121 rb_122 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_123 rb_122 rb_123 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_124 rb_123 rb_124 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_125 rb_124 rb_125 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_126 rb_125 rb_126 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_127 rb_126 rb_127 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_128 rb_127 rb_128 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_129 rb_128 rb_129 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_130 rb_129 rb_130 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_131 rb_130 rb_131 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_132 rb_131 rb_132 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_133 rb_132 rb_133 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_134 rb_133 rb_134 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_135 rb_134 rb_135 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_136 rb_135 rb_136 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_137 rb_136 rb_137 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_138 rb_137 rb_138 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_139 rb_138 rb_139 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_140 rb_139 rb_140 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_141 rb_140 rb_141 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_142 rb_141 rb_142 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_143 rb_142 rb_143 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_144 rb_143 rb_144 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_145 rb_144 rb_145 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_146 rb_145 rb_146 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_147 rb_146 rb_147 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_148 rb_147 rb_148 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_149 rb_148 rb_149 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_150 rb_149 rb_150 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_151 rb_150 rb_151 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_152 rb_151 rb_152 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_153 rb_152 rb_153 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_154 rb_153 rb_154 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_155 rb_154 rb_155 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_156 rb_155 rb_156 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_157 rb_156 rb_157 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_158 rb_157 rb_158 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_159 rb_158 rb_159 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_160 rb_159 rb_160 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_161 rb_160 rb_161 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_162 rb_161 rb_162 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_163 rb_162 rb_163 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_164 rb_163 rb_164 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_165 rb_164 rb_165 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_166 rb_165 rb_166 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_167 rb_166 rb_167 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_168 rb_167 rb_168 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_169 rb_168 rb_169 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_170 rb_169 rb_170 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_171 rb_170 rb_171 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_172 rb_171 rb_172 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_173 rb_172 rb_173 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_174 rb_173 rb_174 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_175 rb_174 rb_175 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_176 rb_175 rb_176 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_177 rb_176 rb_177 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_178 rb_177 rb_178 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_179 rb_178 rb_179 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_180 rb_179 rb_180 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_181 rb_180 rb_181 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_182 rb_181 rb_182 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_183 rb_182 rb_183 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_184 rb_183 rb_184 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_185 rb_184 rb_185 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_186 rb_185 rb_186 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_187 rb_186 rb_187 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_188 rb_187 rb_188 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_189 rb_188 rb_189 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_190 rb_189 rb_190 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_191 rb_190 rb_191 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_192 rb_191 rb_192 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_193 rb_192 rb_193 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_194 rb_193 rb_194 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_195 rb_194 rb_195 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_196 rb_195 rb_196 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_197 rb_196 rb_197 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_198 rb_197 rb_198 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_199 rb_198 rb_199 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_200 rb_199 rb_200 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_201 rb_200 rb_201 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_202 rb_201 rb_202 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_203 rb_202 rb_203 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_204 rb_203 rb_204 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_205 rb_204 rb_205 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_206 rb_205 rb_206 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_207 rb_206 rb_207 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_208 rb_207 rb_208 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_209 rb_208 rb_209 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_210 rb_209 rb_210 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_211 rb_210 rb_211 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_212 rb_211 rb_212 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_213 rb_212 rb_213 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_214 rb_213 rb_214 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_215 rb_214 rb_215 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_216 rb_215 rb_216 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_217 rb_216 rb_217 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_218 rb_217 rb_218 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_219 rb_218 rb_219 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_220 rb_219 rb_220 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_221 rb_220 rb_221 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_222 rb_221 rb_222 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_223 rb_222 rb_223 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_224 rb_223 rb_224 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_225 rb_224 rb_225 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_226 rb_225 rb_226 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_227 rb_226 rb_227 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_228 rb_227 rb_228 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_229 rb_228 rb_229 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_230 rb_229 rb_230 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_231 rb_230 rb_231 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_232 rb_231 rb_232 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_233 rb_232 rb_233 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_234 rb_233 rb_234 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_235 rb_234 rb_235 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_236 rb_235 rb_236 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_237 rb_236 rb_237 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_238 rb_237 rb_238 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_239 rb_238 rb_239 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_240 rb_239 rb_240 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_241 rb_240 rb_241 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_242 rb_241 rb_242 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_243 rb_242 rb_243 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_244 rb_243 rb_244 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_245 rb_244 rb_245 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_246 rb_245 rb_246 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_247 rb_246 rb_247 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_248 rb_247 rb_248 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_249 rb_248 rb_249 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_250 rb_249 rb_250 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_251 rb_250 rb_251 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_252 rb_251 rb_252 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_253 rb_252 rb_253 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_254 rb_253 rb_254 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_255 rb_254 rb_255 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_256 rb_255 rb_256 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_257 rb_256 rb_257 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_258 rb_257 rb_258 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_259 rb_258 rb_259 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_260 rb_259 rb_260 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_261 rb_260 rb_261 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_262 rb_261 rb_262 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_263 rb_262 rb_263 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_264 rb_263 rb_264 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_265 rb_264 rb_265 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_266 rb_265 rb_266 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_267 rb_266 rb_267 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_268 rb_267 rb_268 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_269 rb_268 rb_269 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_270 rb_269 rb_270 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_271 rb_270 rb_271 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_272 rb_271 rb_272 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_273 rb_272 rb_273 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_274 rb_273 rb_274 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_275 rb_274 rb_275 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_276 rb_275 rb_276 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_277 rb_276 rb_277 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_278 rb_277 rb_278 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_279 rb_278 rb_279 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_280 rb_279 rb_280 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_281 rb_280 rb_281 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_282 rb_281 rb_282 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_283 rb_282 rb_283 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_284 rb_283 rb_284 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_285 rb_284 rb_285 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_286 rb_285 rb_286 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_287 rb_286 rb_287 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_288 rb_287 rb_288 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_289 rb_288 rb_289 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_290 rb_289 rb_290 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_291 rb_290 rb_291 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_292 rb_291 rb_292 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_293 rb_292 rb_293 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_294 rb_293 rb_294 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_295 rb_294 rb_295 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_296 rb_295 rb_296 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_297 rb_296 rb_297 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_298 rb_297 rb_298 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_299 rb_298 rb_299 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_300 rb_299 rb_300 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_301 rb_300 rb_301 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_302 rb_301 rb_302 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_303 rb_302 rb_303 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_304 rb_303 rb_304 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_305 rb_304 rb_305 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_306 rb_305 rb_306 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_307 rb_306 rb_307 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_308 rb_307 rb_308 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_309 rb_308 rb_309 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_310 rb_309 rb_310 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_311 rb_310 rb_311 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_312 rb_311 rb_312 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_313 rb_312 rb_313 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_314 rb_313 rb_314 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_315 rb_314 rb_315 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_316 rb_315 rb_316 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_317 rb_316 rb_317 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_318 rb_317 rb_318 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_319 rb_318 rb_319 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_320 rb_319 rb_320 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_321 rb_320 rb_321 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_322 rb_321 rb_322 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_323 rb_322 rb_323 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_324 rb_323 rb_324 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_325 rb_324 rb_325 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_326 rb_325 rb_326 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_327 rb_326 rb_327 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_328 rb_327 rb_328 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_329 rb_328 rb_329 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_330 rb_329 rb_330 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_331 rb_330 rb_331 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_332 rb_331 rb_332 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_333 rb_332 rb_333 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_334 rb_333 rb_334 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_335 rb_334 rb_335 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_336 rb_335 rb_336 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_337 rb_336 rb_337 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_338 rb_337 rb_338 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_339 rb_338 rb_339 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_340 rb_339 rb_340 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_341 rb_340 rb_341 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_342 rb_341 rb_342 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_343 rb_342 rb_343 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_344 rb_343 rb_344 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_345 rb_344 rb_345 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_346 rb_345 rb_346 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_347 rb_346 rb_347 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_348 rb_347 rb_348 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_349 rb_348 rb_349 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_350 rb_349 rb_350 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_351 rb_350 rb_351 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_352 rb_351 rb_352 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_353 rb_352 rb_353 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_354 rb_353 rb_354 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_355 rb_354 rb_355 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_356 rb_355 rb_356 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_357 rb_356 rb_357 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_358 rb_357 rb_358 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_359 rb_358 rb_359 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_360 rb_359 rb_360 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_361 rb_360 rb_361 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_362 rb_361 rb_362 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_363 rb_362 rb_363 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_364 rb_363 rb_364 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_365 rb_364 rb_365 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_366 rb_365 rb_366 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_367 rb_366 rb_367 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_368 rb_367 rb_368 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_369 rb_368 rb_369 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_370 rb_369 rb_370 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_371 rb_370 rb_371 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_372 rb_371 rb_372 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_373 rb_372 rb_373 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_374 rb_373 rb_374 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_375 rb_374 rb_375 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_376 rb_375 rb_376 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_377 rb_376 rb_377 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_378 rb_377 rb_378 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_379 rb_378 rb_379 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_380 rb_379 rb_380 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_381 rb_380 rb_381 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_382 rb_381 rb_382 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_383 rb_382 rb_383 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_384 rb_383 rb_384 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_385 rb_384 rb_385 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_386 rb_385 rb_386 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_387 rb_386 rb_387 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_388 rb_387 rb_388 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_389 rb_388 rb_389 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_390 rb_389 rb_390 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_391 rb_390 rb_391 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_392 rb_391 rb_392 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_393 rb_392 rb_393 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_394 rb_393 rb_394 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_395 rb_394 rb_395 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_396 rb_395 rb_396 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_397 rb_396 rb_397 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_398 rb_397 rb_398 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_399 rb_398 rb_399 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_400 rb_399 rb_400 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_401 rb_400 rb_401 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_402 rb_401 rb_402 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_403 rb_402 rb_403 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_404 rb_403 rb_404 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_405 rb_404 rb_405 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_406 rb_405 rb_406 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_407 rb_406 rb_407 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_408 rb_407 rb_408 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_409 rb_408 rb_409 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_410 rb_409 rb_410 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_411 rb_410 rb_411 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_412 rb_411 rb_412 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_413 rb_412 rb_413 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_414 rb_413 rb_414 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_415 rb_414 rb_415 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_416 rb_415 rb_416 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_417 rb_416 rb_417 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_418 rb_417 rb_418 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_419 rb_418 rb_419 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_420 rb_419 rb_420 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_421 rb_420 rb_421 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_422 rb_421 rb_422 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_423 rb_422 rb_423 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_424 rb_423 rb_424 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_425 rb_424 rb_425 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_426 rb_425 rb_426 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_427 rb_426 rb_427 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_428 rb_427 rb_428 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_429 rb_428 rb_429 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_430 rb_429 rb_430 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_431 rb_430 rb_431 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_432 rb_431 rb_432 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_433 rb_432 rb_433 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_434 rb_433 rb_434 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_435 rb_434 rb_435 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_436 rb_435 rb_436 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_437 rb_436 rb_437 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_438 rb_437 rb_438 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_439 rb_438 rb_439 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_440 rb_439 rb_440 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_441 rb_440 rb_441 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_442 rb_441 rb_442 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_443 rb_442 rb_443 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_444 rb_443 rb_444 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_445 rb_444 rb_445 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_446 rb_445 rb_446 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_447 rb_446 rb_447 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_448 rb_447 rb_448 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_449 rb_448 rb_449 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_450 rb_449 rb_450 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_451 rb_450 rb_451 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_452 rb_451 rb_452 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_453 rb_452 rb_453 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_454 rb_453 rb_454 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_455 rb_454 rb_455 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_456 rb_455 rb_456 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_457 rb_456 rb_457 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_458 rb_457 rb_458 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_459 rb_458 rb_459 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_460 rb_459 rb_460 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_461 rb_460 rb_461 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_462 rb_461 rb_462 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_463 rb_462 rb_463 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_464 rb_463 rb_464 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_465 rb_464 rb_465 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_466 rb_465 rb_466 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_467 rb_466 rb_467 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_468 rb_467 rb_468 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_469 rb_468 rb_469 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_470 rb_469 rb_470 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_471 rb_470 rb_471 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_472 rb_471 rb_472 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_473 rb_472 rb_473 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_474 rb_473 rb_474 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_475 rb_474 rb_475 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_476 rb_475 rb_476 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_477 rb_476 rb_477 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_478 rb_477 rb_478 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_479 rb_478 rb_479 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_480 rb_479 rb_480 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_481 rb_480 rb_481 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_482 rb_481 rb_482 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_483 rb_482 rb_483 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_484 rb_483 rb_484 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_485 rb_484 rb_485 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_486 rb_485 rb_486 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_487 rb_486 rb_487 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_488 rb_487 rb_488 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_489 rb_488 rb_489 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_490 rb_489 rb_490 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_491 rb_490 rb_491 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_492 rb_491 rb_492 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_493 rb_492 rb_493 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_494 rb_493 rb_494 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_495 rb_494 rb_495 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_496 rb_495 rb_496 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_497 rb_496 rb_497 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_498 rb_497 rb_498 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_499 rb_498 rb_499 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_500 rb_499 rb_500 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_501 rb_500 rb_501 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_502 rb_501 rb_502 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_503 rb_502 rb_503 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_504 rb_503 rb_504 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_505 rb_504 rb_505 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_506 rb_505 rb_506 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_507 rb_506 rb_507 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_508 rb_507 rb_508 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_509 rb_508 rb_509 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_510 rb_509 rb_510 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_511 rb_510 rb_511 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_512 rb_511 rb_512 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_513 rb_512 rb_513 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_514 rb_513 rb_514 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_515 rb_514 rb_515 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_516 rb_515 rb_516 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_517 rb_516 rb_517 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_518 rb_517 rb_518 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_519 rb_518 rb_519 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_520 rb_519 rb_520 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_521 rb_520 rb_521 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_522 rb_521 rb_522 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_523 rb_522 rb_523 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_524 rb_523 rb_524 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_525 rb_524 rb_525 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_526 rb_525 rb_526 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_527 rb_526 rb_527 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_528 rb_527 rb_528 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_529 rb_528 rb_529 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_530 rb_529 rb_530 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_531 rb_530 rb_531 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_532 rb_531 rb_532 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_533 rb_532 rb_533 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_534 rb_533 rb_534 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_535 rb_534 rb_535 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_536 rb_535 rb_536 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_537 rb_536 rb_537 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_538 rb_537 rb_538 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_539 rb_538 rb_539 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_540 rb_539 rb_540 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_541 rb_540 rb_541 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_542 rb_541 rb_542 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_543 rb_542 rb_543 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_544 rb_543 rb_544 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_545 rb_544 rb_545 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_546 rb_545 rb_546 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_547 rb_546 rb_547 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_548 rb_547 rb_548 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_549 rb_548 rb_549 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_550 rb_549 rb_550 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_551 rb_550 rb_551 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_552 rb_551 rb_552 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_553 rb_552 rb_553 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_554 rb_553 rb_554 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_555 rb_554 rb_555 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_556 rb_555 rb_556 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_557 rb_556 rb_557 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_558 rb_557 rb_558 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_559 rb_558 rb_559 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_560 rb_559 rb_560 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_561 rb_560 rb_561 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_562 rb_561 rb_562 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_563 rb_562 rb_563 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_564 rb_563 rb_564 vss sky130_fd_pr__res_high_po_2p85 l=15.81
XRB_565 rb_564 nbias vss sky130_fd_pr__res_high_po_2p85 l=15.81
* bias diodes and mirror
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 1
XPS_1 ps_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_1 s_2 s_1 ps_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_1 s_2 s_1 ns_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_1 ns_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2
XPS_2 ps_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_2 s_3 s_2 ps_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_2 s_3 s_2 ns_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_2 ns_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3
XPS_3 ps_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_3 s_4 s_3 ps_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_3 s_4 s_3 ns_3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_3 ns_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 4
XPS_4 ps_4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_4 s_5 s_4 ps_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_4 s_5 s_4 ns_4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_4 ns_4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 5
XPS_5 ps_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_5 s_1 s_5 ps_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_5 s_1 s_5 ns_5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_5 ns_5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffer
XNO1 buf s_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1 buf s_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2 clk buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 clk buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring
