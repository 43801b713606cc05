dac unit source mismatch, 200 units on one gate
.include corner.spice
* Mismatch on, with a fixed seed, after the corner's own setting
.param mc_mm_switch=1
.option seed=7

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref gate 0 125n
xref gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16

* UNITS AT A COMMON DRAIN VOLTAGE
vdrain drain 0 0.3
vm0 drain_0 drain 0
xu0 drain_0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm1 drain_1 drain 0
xu1 drain_1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm2 drain_2 drain 0
xu2 drain_2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm3 drain_3 drain 0
xu3 drain_3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm4 drain_4 drain 0
xu4 drain_4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm5 drain_5 drain 0
xu5 drain_5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm6 drain_6 drain 0
xu6 drain_6 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm7 drain_7 drain 0
xu7 drain_7 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm8 drain_8 drain 0
xu8 drain_8 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm9 drain_9 drain 0
xu9 drain_9 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm10 drain_10 drain 0
xu10 drain_10 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm11 drain_11 drain 0
xu11 drain_11 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm12 drain_12 drain 0
xu12 drain_12 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm13 drain_13 drain 0
xu13 drain_13 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm14 drain_14 drain 0
xu14 drain_14 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm15 drain_15 drain 0
xu15 drain_15 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm16 drain_16 drain 0
xu16 drain_16 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm17 drain_17 drain 0
xu17 drain_17 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm18 drain_18 drain 0
xu18 drain_18 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm19 drain_19 drain 0
xu19 drain_19 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm20 drain_20 drain 0
xu20 drain_20 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm21 drain_21 drain 0
xu21 drain_21 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm22 drain_22 drain 0
xu22 drain_22 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm23 drain_23 drain 0
xu23 drain_23 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm24 drain_24 drain 0
xu24 drain_24 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm25 drain_25 drain 0
xu25 drain_25 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm26 drain_26 drain 0
xu26 drain_26 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm27 drain_27 drain 0
xu27 drain_27 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm28 drain_28 drain 0
xu28 drain_28 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm29 drain_29 drain 0
xu29 drain_29 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm30 drain_30 drain 0
xu30 drain_30 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm31 drain_31 drain 0
xu31 drain_31 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm32 drain_32 drain 0
xu32 drain_32 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm33 drain_33 drain 0
xu33 drain_33 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm34 drain_34 drain 0
xu34 drain_34 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm35 drain_35 drain 0
xu35 drain_35 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm36 drain_36 drain 0
xu36 drain_36 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm37 drain_37 drain 0
xu37 drain_37 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm38 drain_38 drain 0
xu38 drain_38 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm39 drain_39 drain 0
xu39 drain_39 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm40 drain_40 drain 0
xu40 drain_40 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm41 drain_41 drain 0
xu41 drain_41 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm42 drain_42 drain 0
xu42 drain_42 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm43 drain_43 drain 0
xu43 drain_43 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm44 drain_44 drain 0
xu44 drain_44 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm45 drain_45 drain 0
xu45 drain_45 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm46 drain_46 drain 0
xu46 drain_46 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm47 drain_47 drain 0
xu47 drain_47 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm48 drain_48 drain 0
xu48 drain_48 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm49 drain_49 drain 0
xu49 drain_49 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm50 drain_50 drain 0
xu50 drain_50 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm51 drain_51 drain 0
xu51 drain_51 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm52 drain_52 drain 0
xu52 drain_52 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm53 drain_53 drain 0
xu53 drain_53 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm54 drain_54 drain 0
xu54 drain_54 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm55 drain_55 drain 0
xu55 drain_55 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm56 drain_56 drain 0
xu56 drain_56 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm57 drain_57 drain 0
xu57 drain_57 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm58 drain_58 drain 0
xu58 drain_58 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm59 drain_59 drain 0
xu59 drain_59 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm60 drain_60 drain 0
xu60 drain_60 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm61 drain_61 drain 0
xu61 drain_61 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm62 drain_62 drain 0
xu62 drain_62 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm63 drain_63 drain 0
xu63 drain_63 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm64 drain_64 drain 0
xu64 drain_64 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm65 drain_65 drain 0
xu65 drain_65 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm66 drain_66 drain 0
xu66 drain_66 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm67 drain_67 drain 0
xu67 drain_67 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm68 drain_68 drain 0
xu68 drain_68 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm69 drain_69 drain 0
xu69 drain_69 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm70 drain_70 drain 0
xu70 drain_70 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm71 drain_71 drain 0
xu71 drain_71 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm72 drain_72 drain 0
xu72 drain_72 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm73 drain_73 drain 0
xu73 drain_73 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm74 drain_74 drain 0
xu74 drain_74 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm75 drain_75 drain 0
xu75 drain_75 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm76 drain_76 drain 0
xu76 drain_76 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm77 drain_77 drain 0
xu77 drain_77 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm78 drain_78 drain 0
xu78 drain_78 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm79 drain_79 drain 0
xu79 drain_79 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm80 drain_80 drain 0
xu80 drain_80 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm81 drain_81 drain 0
xu81 drain_81 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm82 drain_82 drain 0
xu82 drain_82 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm83 drain_83 drain 0
xu83 drain_83 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm84 drain_84 drain 0
xu84 drain_84 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm85 drain_85 drain 0
xu85 drain_85 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm86 drain_86 drain 0
xu86 drain_86 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm87 drain_87 drain 0
xu87 drain_87 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm88 drain_88 drain 0
xu88 drain_88 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm89 drain_89 drain 0
xu89 drain_89 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm90 drain_90 drain 0
xu90 drain_90 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm91 drain_91 drain 0
xu91 drain_91 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm92 drain_92 drain 0
xu92 drain_92 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm93 drain_93 drain 0
xu93 drain_93 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm94 drain_94 drain 0
xu94 drain_94 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm95 drain_95 drain 0
xu95 drain_95 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm96 drain_96 drain 0
xu96 drain_96 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm97 drain_97 drain 0
xu97 drain_97 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm98 drain_98 drain 0
xu98 drain_98 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm99 drain_99 drain 0
xu99 drain_99 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm100 drain_100 drain 0
xu100 drain_100 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm101 drain_101 drain 0
xu101 drain_101 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm102 drain_102 drain 0
xu102 drain_102 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm103 drain_103 drain 0
xu103 drain_103 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm104 drain_104 drain 0
xu104 drain_104 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm105 drain_105 drain 0
xu105 drain_105 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm106 drain_106 drain 0
xu106 drain_106 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm107 drain_107 drain 0
xu107 drain_107 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm108 drain_108 drain 0
xu108 drain_108 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm109 drain_109 drain 0
xu109 drain_109 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm110 drain_110 drain 0
xu110 drain_110 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm111 drain_111 drain 0
xu111 drain_111 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm112 drain_112 drain 0
xu112 drain_112 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm113 drain_113 drain 0
xu113 drain_113 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm114 drain_114 drain 0
xu114 drain_114 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm115 drain_115 drain 0
xu115 drain_115 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm116 drain_116 drain 0
xu116 drain_116 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm117 drain_117 drain 0
xu117 drain_117 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm118 drain_118 drain 0
xu118 drain_118 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm119 drain_119 drain 0
xu119 drain_119 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm120 drain_120 drain 0
xu120 drain_120 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm121 drain_121 drain 0
xu121 drain_121 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm122 drain_122 drain 0
xu122 drain_122 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm123 drain_123 drain 0
xu123 drain_123 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm124 drain_124 drain 0
xu124 drain_124 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm125 drain_125 drain 0
xu125 drain_125 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm126 drain_126 drain 0
xu126 drain_126 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm127 drain_127 drain 0
xu127 drain_127 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm128 drain_128 drain 0
xu128 drain_128 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm129 drain_129 drain 0
xu129 drain_129 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm130 drain_130 drain 0
xu130 drain_130 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm131 drain_131 drain 0
xu131 drain_131 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm132 drain_132 drain 0
xu132 drain_132 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm133 drain_133 drain 0
xu133 drain_133 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm134 drain_134 drain 0
xu134 drain_134 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm135 drain_135 drain 0
xu135 drain_135 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm136 drain_136 drain 0
xu136 drain_136 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm137 drain_137 drain 0
xu137 drain_137 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm138 drain_138 drain 0
xu138 drain_138 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm139 drain_139 drain 0
xu139 drain_139 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm140 drain_140 drain 0
xu140 drain_140 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm141 drain_141 drain 0
xu141 drain_141 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm142 drain_142 drain 0
xu142 drain_142 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm143 drain_143 drain 0
xu143 drain_143 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm144 drain_144 drain 0
xu144 drain_144 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm145 drain_145 drain 0
xu145 drain_145 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm146 drain_146 drain 0
xu146 drain_146 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm147 drain_147 drain 0
xu147 drain_147 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm148 drain_148 drain 0
xu148 drain_148 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm149 drain_149 drain 0
xu149 drain_149 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm150 drain_150 drain 0
xu150 drain_150 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm151 drain_151 drain 0
xu151 drain_151 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm152 drain_152 drain 0
xu152 drain_152 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm153 drain_153 drain 0
xu153 drain_153 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm154 drain_154 drain 0
xu154 drain_154 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm155 drain_155 drain 0
xu155 drain_155 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm156 drain_156 drain 0
xu156 drain_156 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm157 drain_157 drain 0
xu157 drain_157 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm158 drain_158 drain 0
xu158 drain_158 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm159 drain_159 drain 0
xu159 drain_159 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm160 drain_160 drain 0
xu160 drain_160 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm161 drain_161 drain 0
xu161 drain_161 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm162 drain_162 drain 0
xu162 drain_162 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm163 drain_163 drain 0
xu163 drain_163 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm164 drain_164 drain 0
xu164 drain_164 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm165 drain_165 drain 0
xu165 drain_165 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm166 drain_166 drain 0
xu166 drain_166 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm167 drain_167 drain 0
xu167 drain_167 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm168 drain_168 drain 0
xu168 drain_168 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm169 drain_169 drain 0
xu169 drain_169 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm170 drain_170 drain 0
xu170 drain_170 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm171 drain_171 drain 0
xu171 drain_171 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm172 drain_172 drain 0
xu172 drain_172 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm173 drain_173 drain 0
xu173 drain_173 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm174 drain_174 drain 0
xu174 drain_174 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm175 drain_175 drain 0
xu175 drain_175 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm176 drain_176 drain 0
xu176 drain_176 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm177 drain_177 drain 0
xu177 drain_177 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm178 drain_178 drain 0
xu178 drain_178 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm179 drain_179 drain 0
xu179 drain_179 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm180 drain_180 drain 0
xu180 drain_180 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm181 drain_181 drain 0
xu181 drain_181 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm182 drain_182 drain 0
xu182 drain_182 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm183 drain_183 drain 0
xu183 drain_183 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm184 drain_184 drain 0
xu184 drain_184 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm185 drain_185 drain 0
xu185 drain_185 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm186 drain_186 drain 0
xu186 drain_186 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm187 drain_187 drain 0
xu187 drain_187 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm188 drain_188 drain 0
xu188 drain_188 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm189 drain_189 drain 0
xu189 drain_189 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm190 drain_190 drain 0
xu190 drain_190 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm191 drain_191 drain 0
xu191 drain_191 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm192 drain_192 drain 0
xu192 drain_192 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm193 drain_193 drain 0
xu193 drain_193 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm194 drain_194 drain 0
xu194 drain_194 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm195 drain_195 drain 0
xu195 drain_195 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm196 drain_196 drain 0
xu196 drain_196 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm197 drain_197 drain 0
xu197 drain_197 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm198 drain_198 drain 0
xu198 drain_198 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16
vm199 drain_199 drain 0
xu199 drain_199 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=16

.control
set num_threads=1
let count = 200
let total = 0
let squares = 0
let vth_total = 0
let vth_squares = 0
op
let k = 0
while k < count
  let current = i(vm$&k)
  let vth = @m.xu{$&k}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let total = total + current
  let squares = squares + current*current
  let vth_total = vth_total + vth
  let vth_squares = vth_squares + vth*vth
  let k = k + 1
end
let mean = total/count
let unit_sigma_pct = 100*sqrt(squares/count - mean*mean)/mean
let vth_mean = vth_total/count
let vth_sigma_mv = 1000*sqrt(vth_squares/count - vth_mean*vth_mean)
let gm_over_id = @m.xref.msky130_fd_pr__pfet_01v8_lvt[gm]/125n
let expected_pct = gm_over_id*vth_sigma_mv/10
let current_over_expected = unit_sigma_pct/expected_pct
print unit_sigma_pct vth_sigma_mv gm_over_id expected_pct current_over_expected
.endc
.end
