switch_block: widest reference switch settling bit 8 from vmid to vrefp

* ============================================================================
* switch_block.sp    bit-8 reference switch settling into the array
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/capacitor_dac_sizes.spice

.param t_edge = 1u
.param t_rise = 2n

* ----------------------------------------------------- supply and references
* references through a 100 Ohm source, with no decoupling
VDD    vdd        0  {vdd}
VSS    vss        0  0
VMID   vmid_src   0  0.200
VREFP  vrefp_src  0  0.264
RMID   vmid_src   vmid   100
RREFP  vrefp_src  vrefp  100

* The top plate is first held where it sits during a conversion, then left
* floating before the edge.
VPLATE  plate_src  0  0.300
RPLATE  plate_src  plate  100
VHOLD_IN  hold_in  0  pwl(0 {vdd} {t_edge/2} {vdd} {t_edge/2+t_rise} 0)
XBUF_HOLD hold hold_in vdd vss sg13g2_buf_2
XTOP_0 plate top hold vdd vss transmission_gate  $ one gate, as each top plate has

* ------------------------------------------------------------------ controls
* mid8 opens and up8 closes on the same edge, as in a bit cycle
VMID8_IN  mid8_in  0  pwl(0 {vdd} {t_edge} {vdd} {t_edge+t_rise} 0)
VUP8_IN   up8_in   0  pwl(0 0 {t_edge} 0 {t_edge+t_rise} {vdd})
XBUF_MID8 mid8 mid8_in vdd vss sg13g2_buf_2
XBUF_UP8  up8  up8_in  vdd vss sg13g2_buf_2

* --------------------------------------------------------- switches of bit 8
* NMOS alone and two on each path, as bit 8 of capacitor_dac has
XM8_0 bottom mid8 vmid  vss sg13_lv_nmos w={reference_w} l={reference_l}
XM8_1 bottom mid8 vmid  vss sg13_lv_nmos w={reference_w} l={reference_l}
XU8_0 bottom up8  vrefp vss sg13_lv_nmos w={reference_w} l={reference_l}
XU8_1 bottom up8  vrefp vss sg13_lv_nmos w={reference_w} l={reference_l}

* ---------------------------------------------------------------- array load
* Bit 8 is 256 units, and the other 256 units of the array hold the top plate
* to vmid, as they do while bit 8 is tried.
XC8_000 top bottom cap_cmim w=2u l=2u
XC8_001 top bottom cap_cmim w=2u l=2u
XC8_002 top bottom cap_cmim w=2u l=2u
XC8_003 top bottom cap_cmim w=2u l=2u
XC8_004 top bottom cap_cmim w=2u l=2u
XC8_005 top bottom cap_cmim w=2u l=2u
XC8_006 top bottom cap_cmim w=2u l=2u
XC8_007 top bottom cap_cmim w=2u l=2u
XC8_008 top bottom cap_cmim w=2u l=2u
XC8_009 top bottom cap_cmim w=2u l=2u
XC8_010 top bottom cap_cmim w=2u l=2u
XC8_011 top bottom cap_cmim w=2u l=2u
XC8_012 top bottom cap_cmim w=2u l=2u
XC8_013 top bottom cap_cmim w=2u l=2u
XC8_014 top bottom cap_cmim w=2u l=2u
XC8_015 top bottom cap_cmim w=2u l=2u
XC8_016 top bottom cap_cmim w=2u l=2u
XC8_017 top bottom cap_cmim w=2u l=2u
XC8_018 top bottom cap_cmim w=2u l=2u
XC8_019 top bottom cap_cmim w=2u l=2u
XC8_020 top bottom cap_cmim w=2u l=2u
XC8_021 top bottom cap_cmim w=2u l=2u
XC8_022 top bottom cap_cmim w=2u l=2u
XC8_023 top bottom cap_cmim w=2u l=2u
XC8_024 top bottom cap_cmim w=2u l=2u
XC8_025 top bottom cap_cmim w=2u l=2u
XC8_026 top bottom cap_cmim w=2u l=2u
XC8_027 top bottom cap_cmim w=2u l=2u
XC8_028 top bottom cap_cmim w=2u l=2u
XC8_029 top bottom cap_cmim w=2u l=2u
XC8_030 top bottom cap_cmim w=2u l=2u
XC8_031 top bottom cap_cmim w=2u l=2u
XC8_032 top bottom cap_cmim w=2u l=2u
XC8_033 top bottom cap_cmim w=2u l=2u
XC8_034 top bottom cap_cmim w=2u l=2u
XC8_035 top bottom cap_cmim w=2u l=2u
XC8_036 top bottom cap_cmim w=2u l=2u
XC8_037 top bottom cap_cmim w=2u l=2u
XC8_038 top bottom cap_cmim w=2u l=2u
XC8_039 top bottom cap_cmim w=2u l=2u
XC8_040 top bottom cap_cmim w=2u l=2u
XC8_041 top bottom cap_cmim w=2u l=2u
XC8_042 top bottom cap_cmim w=2u l=2u
XC8_043 top bottom cap_cmim w=2u l=2u
XC8_044 top bottom cap_cmim w=2u l=2u
XC8_045 top bottom cap_cmim w=2u l=2u
XC8_046 top bottom cap_cmim w=2u l=2u
XC8_047 top bottom cap_cmim w=2u l=2u
XC8_048 top bottom cap_cmim w=2u l=2u
XC8_049 top bottom cap_cmim w=2u l=2u
XC8_050 top bottom cap_cmim w=2u l=2u
XC8_051 top bottom cap_cmim w=2u l=2u
XC8_052 top bottom cap_cmim w=2u l=2u
XC8_053 top bottom cap_cmim w=2u l=2u
XC8_054 top bottom cap_cmim w=2u l=2u
XC8_055 top bottom cap_cmim w=2u l=2u
XC8_056 top bottom cap_cmim w=2u l=2u
XC8_057 top bottom cap_cmim w=2u l=2u
XC8_058 top bottom cap_cmim w=2u l=2u
XC8_059 top bottom cap_cmim w=2u l=2u
XC8_060 top bottom cap_cmim w=2u l=2u
XC8_061 top bottom cap_cmim w=2u l=2u
XC8_062 top bottom cap_cmim w=2u l=2u
XC8_063 top bottom cap_cmim w=2u l=2u
XC8_064 top bottom cap_cmim w=2u l=2u
XC8_065 top bottom cap_cmim w=2u l=2u
XC8_066 top bottom cap_cmim w=2u l=2u
XC8_067 top bottom cap_cmim w=2u l=2u
XC8_068 top bottom cap_cmim w=2u l=2u
XC8_069 top bottom cap_cmim w=2u l=2u
XC8_070 top bottom cap_cmim w=2u l=2u
XC8_071 top bottom cap_cmim w=2u l=2u
XC8_072 top bottom cap_cmim w=2u l=2u
XC8_073 top bottom cap_cmim w=2u l=2u
XC8_074 top bottom cap_cmim w=2u l=2u
XC8_075 top bottom cap_cmim w=2u l=2u
XC8_076 top bottom cap_cmim w=2u l=2u
XC8_077 top bottom cap_cmim w=2u l=2u
XC8_078 top bottom cap_cmim w=2u l=2u
XC8_079 top bottom cap_cmim w=2u l=2u
XC8_080 top bottom cap_cmim w=2u l=2u
XC8_081 top bottom cap_cmim w=2u l=2u
XC8_082 top bottom cap_cmim w=2u l=2u
XC8_083 top bottom cap_cmim w=2u l=2u
XC8_084 top bottom cap_cmim w=2u l=2u
XC8_085 top bottom cap_cmim w=2u l=2u
XC8_086 top bottom cap_cmim w=2u l=2u
XC8_087 top bottom cap_cmim w=2u l=2u
XC8_088 top bottom cap_cmim w=2u l=2u
XC8_089 top bottom cap_cmim w=2u l=2u
XC8_090 top bottom cap_cmim w=2u l=2u
XC8_091 top bottom cap_cmim w=2u l=2u
XC8_092 top bottom cap_cmim w=2u l=2u
XC8_093 top bottom cap_cmim w=2u l=2u
XC8_094 top bottom cap_cmim w=2u l=2u
XC8_095 top bottom cap_cmim w=2u l=2u
XC8_096 top bottom cap_cmim w=2u l=2u
XC8_097 top bottom cap_cmim w=2u l=2u
XC8_098 top bottom cap_cmim w=2u l=2u
XC8_099 top bottom cap_cmim w=2u l=2u
XC8_100 top bottom cap_cmim w=2u l=2u
XC8_101 top bottom cap_cmim w=2u l=2u
XC8_102 top bottom cap_cmim w=2u l=2u
XC8_103 top bottom cap_cmim w=2u l=2u
XC8_104 top bottom cap_cmim w=2u l=2u
XC8_105 top bottom cap_cmim w=2u l=2u
XC8_106 top bottom cap_cmim w=2u l=2u
XC8_107 top bottom cap_cmim w=2u l=2u
XC8_108 top bottom cap_cmim w=2u l=2u
XC8_109 top bottom cap_cmim w=2u l=2u
XC8_110 top bottom cap_cmim w=2u l=2u
XC8_111 top bottom cap_cmim w=2u l=2u
XC8_112 top bottom cap_cmim w=2u l=2u
XC8_113 top bottom cap_cmim w=2u l=2u
XC8_114 top bottom cap_cmim w=2u l=2u
XC8_115 top bottom cap_cmim w=2u l=2u
XC8_116 top bottom cap_cmim w=2u l=2u
XC8_117 top bottom cap_cmim w=2u l=2u
XC8_118 top bottom cap_cmim w=2u l=2u
XC8_119 top bottom cap_cmim w=2u l=2u
XC8_120 top bottom cap_cmim w=2u l=2u
XC8_121 top bottom cap_cmim w=2u l=2u
XC8_122 top bottom cap_cmim w=2u l=2u
XC8_123 top bottom cap_cmim w=2u l=2u
XC8_124 top bottom cap_cmim w=2u l=2u
XC8_125 top bottom cap_cmim w=2u l=2u
XC8_126 top bottom cap_cmim w=2u l=2u
XC8_127 top bottom cap_cmim w=2u l=2u
XC8_128 top bottom cap_cmim w=2u l=2u
XC8_129 top bottom cap_cmim w=2u l=2u
XC8_130 top bottom cap_cmim w=2u l=2u
XC8_131 top bottom cap_cmim w=2u l=2u
XC8_132 top bottom cap_cmim w=2u l=2u
XC8_133 top bottom cap_cmim w=2u l=2u
XC8_134 top bottom cap_cmim w=2u l=2u
XC8_135 top bottom cap_cmim w=2u l=2u
XC8_136 top bottom cap_cmim w=2u l=2u
XC8_137 top bottom cap_cmim w=2u l=2u
XC8_138 top bottom cap_cmim w=2u l=2u
XC8_139 top bottom cap_cmim w=2u l=2u
XC8_140 top bottom cap_cmim w=2u l=2u
XC8_141 top bottom cap_cmim w=2u l=2u
XC8_142 top bottom cap_cmim w=2u l=2u
XC8_143 top bottom cap_cmim w=2u l=2u
XC8_144 top bottom cap_cmim w=2u l=2u
XC8_145 top bottom cap_cmim w=2u l=2u
XC8_146 top bottom cap_cmim w=2u l=2u
XC8_147 top bottom cap_cmim w=2u l=2u
XC8_148 top bottom cap_cmim w=2u l=2u
XC8_149 top bottom cap_cmim w=2u l=2u
XC8_150 top bottom cap_cmim w=2u l=2u
XC8_151 top bottom cap_cmim w=2u l=2u
XC8_152 top bottom cap_cmim w=2u l=2u
XC8_153 top bottom cap_cmim w=2u l=2u
XC8_154 top bottom cap_cmim w=2u l=2u
XC8_155 top bottom cap_cmim w=2u l=2u
XC8_156 top bottom cap_cmim w=2u l=2u
XC8_157 top bottom cap_cmim w=2u l=2u
XC8_158 top bottom cap_cmim w=2u l=2u
XC8_159 top bottom cap_cmim w=2u l=2u
XC8_160 top bottom cap_cmim w=2u l=2u
XC8_161 top bottom cap_cmim w=2u l=2u
XC8_162 top bottom cap_cmim w=2u l=2u
XC8_163 top bottom cap_cmim w=2u l=2u
XC8_164 top bottom cap_cmim w=2u l=2u
XC8_165 top bottom cap_cmim w=2u l=2u
XC8_166 top bottom cap_cmim w=2u l=2u
XC8_167 top bottom cap_cmim w=2u l=2u
XC8_168 top bottom cap_cmim w=2u l=2u
XC8_169 top bottom cap_cmim w=2u l=2u
XC8_170 top bottom cap_cmim w=2u l=2u
XC8_171 top bottom cap_cmim w=2u l=2u
XC8_172 top bottom cap_cmim w=2u l=2u
XC8_173 top bottom cap_cmim w=2u l=2u
XC8_174 top bottom cap_cmim w=2u l=2u
XC8_175 top bottom cap_cmim w=2u l=2u
XC8_176 top bottom cap_cmim w=2u l=2u
XC8_177 top bottom cap_cmim w=2u l=2u
XC8_178 top bottom cap_cmim w=2u l=2u
XC8_179 top bottom cap_cmim w=2u l=2u
XC8_180 top bottom cap_cmim w=2u l=2u
XC8_181 top bottom cap_cmim w=2u l=2u
XC8_182 top bottom cap_cmim w=2u l=2u
XC8_183 top bottom cap_cmim w=2u l=2u
XC8_184 top bottom cap_cmim w=2u l=2u
XC8_185 top bottom cap_cmim w=2u l=2u
XC8_186 top bottom cap_cmim w=2u l=2u
XC8_187 top bottom cap_cmim w=2u l=2u
XC8_188 top bottom cap_cmim w=2u l=2u
XC8_189 top bottom cap_cmim w=2u l=2u
XC8_190 top bottom cap_cmim w=2u l=2u
XC8_191 top bottom cap_cmim w=2u l=2u
XC8_192 top bottom cap_cmim w=2u l=2u
XC8_193 top bottom cap_cmim w=2u l=2u
XC8_194 top bottom cap_cmim w=2u l=2u
XC8_195 top bottom cap_cmim w=2u l=2u
XC8_196 top bottom cap_cmim w=2u l=2u
XC8_197 top bottom cap_cmim w=2u l=2u
XC8_198 top bottom cap_cmim w=2u l=2u
XC8_199 top bottom cap_cmim w=2u l=2u
XC8_200 top bottom cap_cmim w=2u l=2u
XC8_201 top bottom cap_cmim w=2u l=2u
XC8_202 top bottom cap_cmim w=2u l=2u
XC8_203 top bottom cap_cmim w=2u l=2u
XC8_204 top bottom cap_cmim w=2u l=2u
XC8_205 top bottom cap_cmim w=2u l=2u
XC8_206 top bottom cap_cmim w=2u l=2u
XC8_207 top bottom cap_cmim w=2u l=2u
XC8_208 top bottom cap_cmim w=2u l=2u
XC8_209 top bottom cap_cmim w=2u l=2u
XC8_210 top bottom cap_cmim w=2u l=2u
XC8_211 top bottom cap_cmim w=2u l=2u
XC8_212 top bottom cap_cmim w=2u l=2u
XC8_213 top bottom cap_cmim w=2u l=2u
XC8_214 top bottom cap_cmim w=2u l=2u
XC8_215 top bottom cap_cmim w=2u l=2u
XC8_216 top bottom cap_cmim w=2u l=2u
XC8_217 top bottom cap_cmim w=2u l=2u
XC8_218 top bottom cap_cmim w=2u l=2u
XC8_219 top bottom cap_cmim w=2u l=2u
XC8_220 top bottom cap_cmim w=2u l=2u
XC8_221 top bottom cap_cmim w=2u l=2u
XC8_222 top bottom cap_cmim w=2u l=2u
XC8_223 top bottom cap_cmim w=2u l=2u
XC8_224 top bottom cap_cmim w=2u l=2u
XC8_225 top bottom cap_cmim w=2u l=2u
XC8_226 top bottom cap_cmim w=2u l=2u
XC8_227 top bottom cap_cmim w=2u l=2u
XC8_228 top bottom cap_cmim w=2u l=2u
XC8_229 top bottom cap_cmim w=2u l=2u
XC8_230 top bottom cap_cmim w=2u l=2u
XC8_231 top bottom cap_cmim w=2u l=2u
XC8_232 top bottom cap_cmim w=2u l=2u
XC8_233 top bottom cap_cmim w=2u l=2u
XC8_234 top bottom cap_cmim w=2u l=2u
XC8_235 top bottom cap_cmim w=2u l=2u
XC8_236 top bottom cap_cmim w=2u l=2u
XC8_237 top bottom cap_cmim w=2u l=2u
XC8_238 top bottom cap_cmim w=2u l=2u
XC8_239 top bottom cap_cmim w=2u l=2u
XC8_240 top bottom cap_cmim w=2u l=2u
XC8_241 top bottom cap_cmim w=2u l=2u
XC8_242 top bottom cap_cmim w=2u l=2u
XC8_243 top bottom cap_cmim w=2u l=2u
XC8_244 top bottom cap_cmim w=2u l=2u
XC8_245 top bottom cap_cmim w=2u l=2u
XC8_246 top bottom cap_cmim w=2u l=2u
XC8_247 top bottom cap_cmim w=2u l=2u
XC8_248 top bottom cap_cmim w=2u l=2u
XC8_249 top bottom cap_cmim w=2u l=2u
XC8_250 top bottom cap_cmim w=2u l=2u
XC8_251 top bottom cap_cmim w=2u l=2u
XC8_252 top bottom cap_cmim w=2u l=2u
XC8_253 top bottom cap_cmim w=2u l=2u
XC8_254 top bottom cap_cmim w=2u l=2u
XC8_255 top bottom cap_cmim w=2u l=2u

XCR_000 top vmid cap_cmim w=2u l=2u
XCR_001 top vmid cap_cmim w=2u l=2u
XCR_002 top vmid cap_cmim w=2u l=2u
XCR_003 top vmid cap_cmim w=2u l=2u
XCR_004 top vmid cap_cmim w=2u l=2u
XCR_005 top vmid cap_cmim w=2u l=2u
XCR_006 top vmid cap_cmim w=2u l=2u
XCR_007 top vmid cap_cmim w=2u l=2u
XCR_008 top vmid cap_cmim w=2u l=2u
XCR_009 top vmid cap_cmim w=2u l=2u
XCR_010 top vmid cap_cmim w=2u l=2u
XCR_011 top vmid cap_cmim w=2u l=2u
XCR_012 top vmid cap_cmim w=2u l=2u
XCR_013 top vmid cap_cmim w=2u l=2u
XCR_014 top vmid cap_cmim w=2u l=2u
XCR_015 top vmid cap_cmim w=2u l=2u
XCR_016 top vmid cap_cmim w=2u l=2u
XCR_017 top vmid cap_cmim w=2u l=2u
XCR_018 top vmid cap_cmim w=2u l=2u
XCR_019 top vmid cap_cmim w=2u l=2u
XCR_020 top vmid cap_cmim w=2u l=2u
XCR_021 top vmid cap_cmim w=2u l=2u
XCR_022 top vmid cap_cmim w=2u l=2u
XCR_023 top vmid cap_cmim w=2u l=2u
XCR_024 top vmid cap_cmim w=2u l=2u
XCR_025 top vmid cap_cmim w=2u l=2u
XCR_026 top vmid cap_cmim w=2u l=2u
XCR_027 top vmid cap_cmim w=2u l=2u
XCR_028 top vmid cap_cmim w=2u l=2u
XCR_029 top vmid cap_cmim w=2u l=2u
XCR_030 top vmid cap_cmim w=2u l=2u
XCR_031 top vmid cap_cmim w=2u l=2u
XCR_032 top vmid cap_cmim w=2u l=2u
XCR_033 top vmid cap_cmim w=2u l=2u
XCR_034 top vmid cap_cmim w=2u l=2u
XCR_035 top vmid cap_cmim w=2u l=2u
XCR_036 top vmid cap_cmim w=2u l=2u
XCR_037 top vmid cap_cmim w=2u l=2u
XCR_038 top vmid cap_cmim w=2u l=2u
XCR_039 top vmid cap_cmim w=2u l=2u
XCR_040 top vmid cap_cmim w=2u l=2u
XCR_041 top vmid cap_cmim w=2u l=2u
XCR_042 top vmid cap_cmim w=2u l=2u
XCR_043 top vmid cap_cmim w=2u l=2u
XCR_044 top vmid cap_cmim w=2u l=2u
XCR_045 top vmid cap_cmim w=2u l=2u
XCR_046 top vmid cap_cmim w=2u l=2u
XCR_047 top vmid cap_cmim w=2u l=2u
XCR_048 top vmid cap_cmim w=2u l=2u
XCR_049 top vmid cap_cmim w=2u l=2u
XCR_050 top vmid cap_cmim w=2u l=2u
XCR_051 top vmid cap_cmim w=2u l=2u
XCR_052 top vmid cap_cmim w=2u l=2u
XCR_053 top vmid cap_cmim w=2u l=2u
XCR_054 top vmid cap_cmim w=2u l=2u
XCR_055 top vmid cap_cmim w=2u l=2u
XCR_056 top vmid cap_cmim w=2u l=2u
XCR_057 top vmid cap_cmim w=2u l=2u
XCR_058 top vmid cap_cmim w=2u l=2u
XCR_059 top vmid cap_cmim w=2u l=2u
XCR_060 top vmid cap_cmim w=2u l=2u
XCR_061 top vmid cap_cmim w=2u l=2u
XCR_062 top vmid cap_cmim w=2u l=2u
XCR_063 top vmid cap_cmim w=2u l=2u
XCR_064 top vmid cap_cmim w=2u l=2u
XCR_065 top vmid cap_cmim w=2u l=2u
XCR_066 top vmid cap_cmim w=2u l=2u
XCR_067 top vmid cap_cmim w=2u l=2u
XCR_068 top vmid cap_cmim w=2u l=2u
XCR_069 top vmid cap_cmim w=2u l=2u
XCR_070 top vmid cap_cmim w=2u l=2u
XCR_071 top vmid cap_cmim w=2u l=2u
XCR_072 top vmid cap_cmim w=2u l=2u
XCR_073 top vmid cap_cmim w=2u l=2u
XCR_074 top vmid cap_cmim w=2u l=2u
XCR_075 top vmid cap_cmim w=2u l=2u
XCR_076 top vmid cap_cmim w=2u l=2u
XCR_077 top vmid cap_cmim w=2u l=2u
XCR_078 top vmid cap_cmim w=2u l=2u
XCR_079 top vmid cap_cmim w=2u l=2u
XCR_080 top vmid cap_cmim w=2u l=2u
XCR_081 top vmid cap_cmim w=2u l=2u
XCR_082 top vmid cap_cmim w=2u l=2u
XCR_083 top vmid cap_cmim w=2u l=2u
XCR_084 top vmid cap_cmim w=2u l=2u
XCR_085 top vmid cap_cmim w=2u l=2u
XCR_086 top vmid cap_cmim w=2u l=2u
XCR_087 top vmid cap_cmim w=2u l=2u
XCR_088 top vmid cap_cmim w=2u l=2u
XCR_089 top vmid cap_cmim w=2u l=2u
XCR_090 top vmid cap_cmim w=2u l=2u
XCR_091 top vmid cap_cmim w=2u l=2u
XCR_092 top vmid cap_cmim w=2u l=2u
XCR_093 top vmid cap_cmim w=2u l=2u
XCR_094 top vmid cap_cmim w=2u l=2u
XCR_095 top vmid cap_cmim w=2u l=2u
XCR_096 top vmid cap_cmim w=2u l=2u
XCR_097 top vmid cap_cmim w=2u l=2u
XCR_098 top vmid cap_cmim w=2u l=2u
XCR_099 top vmid cap_cmim w=2u l=2u
XCR_100 top vmid cap_cmim w=2u l=2u
XCR_101 top vmid cap_cmim w=2u l=2u
XCR_102 top vmid cap_cmim w=2u l=2u
XCR_103 top vmid cap_cmim w=2u l=2u
XCR_104 top vmid cap_cmim w=2u l=2u
XCR_105 top vmid cap_cmim w=2u l=2u
XCR_106 top vmid cap_cmim w=2u l=2u
XCR_107 top vmid cap_cmim w=2u l=2u
XCR_108 top vmid cap_cmim w=2u l=2u
XCR_109 top vmid cap_cmim w=2u l=2u
XCR_110 top vmid cap_cmim w=2u l=2u
XCR_111 top vmid cap_cmim w=2u l=2u
XCR_112 top vmid cap_cmim w=2u l=2u
XCR_113 top vmid cap_cmim w=2u l=2u
XCR_114 top vmid cap_cmim w=2u l=2u
XCR_115 top vmid cap_cmim w=2u l=2u
XCR_116 top vmid cap_cmim w=2u l=2u
XCR_117 top vmid cap_cmim w=2u l=2u
XCR_118 top vmid cap_cmim w=2u l=2u
XCR_119 top vmid cap_cmim w=2u l=2u
XCR_120 top vmid cap_cmim w=2u l=2u
XCR_121 top vmid cap_cmim w=2u l=2u
XCR_122 top vmid cap_cmim w=2u l=2u
XCR_123 top vmid cap_cmim w=2u l=2u
XCR_124 top vmid cap_cmim w=2u l=2u
XCR_125 top vmid cap_cmim w=2u l=2u
XCR_126 top vmid cap_cmim w=2u l=2u
XCR_127 top vmid cap_cmim w=2u l=2u
XCR_128 top vmid cap_cmim w=2u l=2u
XCR_129 top vmid cap_cmim w=2u l=2u
XCR_130 top vmid cap_cmim w=2u l=2u
XCR_131 top vmid cap_cmim w=2u l=2u
XCR_132 top vmid cap_cmim w=2u l=2u
XCR_133 top vmid cap_cmim w=2u l=2u
XCR_134 top vmid cap_cmim w=2u l=2u
XCR_135 top vmid cap_cmim w=2u l=2u
XCR_136 top vmid cap_cmim w=2u l=2u
XCR_137 top vmid cap_cmim w=2u l=2u
XCR_138 top vmid cap_cmim w=2u l=2u
XCR_139 top vmid cap_cmim w=2u l=2u
XCR_140 top vmid cap_cmim w=2u l=2u
XCR_141 top vmid cap_cmim w=2u l=2u
XCR_142 top vmid cap_cmim w=2u l=2u
XCR_143 top vmid cap_cmim w=2u l=2u
XCR_144 top vmid cap_cmim w=2u l=2u
XCR_145 top vmid cap_cmim w=2u l=2u
XCR_146 top vmid cap_cmim w=2u l=2u
XCR_147 top vmid cap_cmim w=2u l=2u
XCR_148 top vmid cap_cmim w=2u l=2u
XCR_149 top vmid cap_cmim w=2u l=2u
XCR_150 top vmid cap_cmim w=2u l=2u
XCR_151 top vmid cap_cmim w=2u l=2u
XCR_152 top vmid cap_cmim w=2u l=2u
XCR_153 top vmid cap_cmim w=2u l=2u
XCR_154 top vmid cap_cmim w=2u l=2u
XCR_155 top vmid cap_cmim w=2u l=2u
XCR_156 top vmid cap_cmim w=2u l=2u
XCR_157 top vmid cap_cmim w=2u l=2u
XCR_158 top vmid cap_cmim w=2u l=2u
XCR_159 top vmid cap_cmim w=2u l=2u
XCR_160 top vmid cap_cmim w=2u l=2u
XCR_161 top vmid cap_cmim w=2u l=2u
XCR_162 top vmid cap_cmim w=2u l=2u
XCR_163 top vmid cap_cmim w=2u l=2u
XCR_164 top vmid cap_cmim w=2u l=2u
XCR_165 top vmid cap_cmim w=2u l=2u
XCR_166 top vmid cap_cmim w=2u l=2u
XCR_167 top vmid cap_cmim w=2u l=2u
XCR_168 top vmid cap_cmim w=2u l=2u
XCR_169 top vmid cap_cmim w=2u l=2u
XCR_170 top vmid cap_cmim w=2u l=2u
XCR_171 top vmid cap_cmim w=2u l=2u
XCR_172 top vmid cap_cmim w=2u l=2u
XCR_173 top vmid cap_cmim w=2u l=2u
XCR_174 top vmid cap_cmim w=2u l=2u
XCR_175 top vmid cap_cmim w=2u l=2u
XCR_176 top vmid cap_cmim w=2u l=2u
XCR_177 top vmid cap_cmim w=2u l=2u
XCR_178 top vmid cap_cmim w=2u l=2u
XCR_179 top vmid cap_cmim w=2u l=2u
XCR_180 top vmid cap_cmim w=2u l=2u
XCR_181 top vmid cap_cmim w=2u l=2u
XCR_182 top vmid cap_cmim w=2u l=2u
XCR_183 top vmid cap_cmim w=2u l=2u
XCR_184 top vmid cap_cmim w=2u l=2u
XCR_185 top vmid cap_cmim w=2u l=2u
XCR_186 top vmid cap_cmim w=2u l=2u
XCR_187 top vmid cap_cmim w=2u l=2u
XCR_188 top vmid cap_cmim w=2u l=2u
XCR_189 top vmid cap_cmim w=2u l=2u
XCR_190 top vmid cap_cmim w=2u l=2u
XCR_191 top vmid cap_cmim w=2u l=2u
XCR_192 top vmid cap_cmim w=2u l=2u
XCR_193 top vmid cap_cmim w=2u l=2u
XCR_194 top vmid cap_cmim w=2u l=2u
XCR_195 top vmid cap_cmim w=2u l=2u
XCR_196 top vmid cap_cmim w=2u l=2u
XCR_197 top vmid cap_cmim w=2u l=2u
XCR_198 top vmid cap_cmim w=2u l=2u
XCR_199 top vmid cap_cmim w=2u l=2u
XCR_200 top vmid cap_cmim w=2u l=2u
XCR_201 top vmid cap_cmim w=2u l=2u
XCR_202 top vmid cap_cmim w=2u l=2u
XCR_203 top vmid cap_cmim w=2u l=2u
XCR_204 top vmid cap_cmim w=2u l=2u
XCR_205 top vmid cap_cmim w=2u l=2u
XCR_206 top vmid cap_cmim w=2u l=2u
XCR_207 top vmid cap_cmim w=2u l=2u
XCR_208 top vmid cap_cmim w=2u l=2u
XCR_209 top vmid cap_cmim w=2u l=2u
XCR_210 top vmid cap_cmim w=2u l=2u
XCR_211 top vmid cap_cmim w=2u l=2u
XCR_212 top vmid cap_cmim w=2u l=2u
XCR_213 top vmid cap_cmim w=2u l=2u
XCR_214 top vmid cap_cmim w=2u l=2u
XCR_215 top vmid cap_cmim w=2u l=2u
XCR_216 top vmid cap_cmim w=2u l=2u
XCR_217 top vmid cap_cmim w=2u l=2u
XCR_218 top vmid cap_cmim w=2u l=2u
XCR_219 top vmid cap_cmim w=2u l=2u
XCR_220 top vmid cap_cmim w=2u l=2u
XCR_221 top vmid cap_cmim w=2u l=2u
XCR_222 top vmid cap_cmim w=2u l=2u
XCR_223 top vmid cap_cmim w=2u l=2u
XCR_224 top vmid cap_cmim w=2u l=2u
XCR_225 top vmid cap_cmim w=2u l=2u
XCR_226 top vmid cap_cmim w=2u l=2u
XCR_227 top vmid cap_cmim w=2u l=2u
XCR_228 top vmid cap_cmim w=2u l=2u
XCR_229 top vmid cap_cmim w=2u l=2u
XCR_230 top vmid cap_cmim w=2u l=2u
XCR_231 top vmid cap_cmim w=2u l=2u
XCR_232 top vmid cap_cmim w=2u l=2u
XCR_233 top vmid cap_cmim w=2u l=2u
XCR_234 top vmid cap_cmim w=2u l=2u
XCR_235 top vmid cap_cmim w=2u l=2u
XCR_236 top vmid cap_cmim w=2u l=2u
XCR_237 top vmid cap_cmim w=2u l=2u
XCR_238 top vmid cap_cmim w=2u l=2u
XCR_239 top vmid cap_cmim w=2u l=2u
XCR_240 top vmid cap_cmim w=2u l=2u
XCR_241 top vmid cap_cmim w=2u l=2u
XCR_242 top vmid cap_cmim w=2u l=2u
XCR_243 top vmid cap_cmim w=2u l=2u
XCR_244 top vmid cap_cmim w=2u l=2u
XCR_245 top vmid cap_cmim w=2u l=2u
XCR_246 top vmid cap_cmim w=2u l=2u
XCR_247 top vmid cap_cmim w=2u l=2u
XCR_248 top vmid cap_cmim w=2u l=2u
XCR_249 top vmid cap_cmim w=2u l=2u
XCR_250 top vmid cap_cmim w=2u l=2u
XCR_251 top vmid cap_cmim w=2u l=2u
XCR_252 top vmid cap_cmim w=2u l=2u
XCR_253 top vmid cap_cmim w=2u l=2u
XCR_254 top vmid cap_cmim w=2u l=2u
XCR_255 top vmid cap_cmim w=2u l=2u

* top-plate wire and comparator input
CWIRE_TOP  top  vss  100f  $ estimate, top-plate routing
CLOAD_TOP  top  vss  20f   $ comparator input

* ----------------------------------------------------------- run and figures
.control
set num_threads=1
save v(top) v(bottom) v(up8) v(vdd)
tran 0.5n 4u 0 5n

let half = 0.5*v(vdd)[0]
meas tran up8_edge when v(up8)=$&half rise=1
let t_check = up8_edge + 500n

meas tran top_start find v(top) at=0.99u
meas tran top_check find v(top) at=$&t_check
* Leakage moves the floating top plate at ff, 125 C. Its drift over the last
* microsecond is taken out of the final value, so that the figure is settling
* alone, and is printed on its own.
meas tran top_late find v(top) at=2.9u
meas tran top_end find v(top) at=3.9u
let drift = (top_end - top_late)/1u
let top_final = top_end - drift*(3.9u - t_check)
meas tran bottom_check find v(bottom) at=$&t_check
* Bit 8 of one array moves its own top plate by 128 LSB, and the other array
* moves the other plate by as much. The figure is in LSB of this final
* top-plate step (step/128).
let lsb_top = (top_final - top_start)/128
let bit8_settle_error_lsb = (top_check - top_final)/lsb_top
let quarter = top_final - 0.25*lsb_top
meas tran top_within when v(top)=$&quarter rise=1
let bit8_settle_ns = 1e9*(top_within - up8_edge)
let bit8_top_step_mv = 1000*(top_final - top_start)
let top_drift_lsb_per_us = drift*1u/lsb_top
let bit8_bottom_error_mv = 1000*(bottom_check - 0.264)
print bit8_settle_error_lsb bit8_settle_ns bit8_top_step_mv bit8_bottom_error_mv top_drift_lsb_per_us
.endc

.end
