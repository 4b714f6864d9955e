* Switch-node shunt array, written by scripts/shunt_cap.tcl 141
.subckt dashu_shunt_cap out vss

* 141 units of 30 x 30 um, 1.35 pF each at 1.5 fF/um2, repeated so that each
* unit keeps its own mismatch draw
xunit0 out vss cap_cmim w=30u l=30u
xunit1 out vss cap_cmim w=30u l=30u
xunit2 out vss cap_cmim w=30u l=30u
xunit3 out vss cap_cmim w=30u l=30u
xunit4 out vss cap_cmim w=30u l=30u
xunit5 out vss cap_cmim w=30u l=30u
xunit6 out vss cap_cmim w=30u l=30u
xunit7 out vss cap_cmim w=30u l=30u
xunit8 out vss cap_cmim w=30u l=30u
xunit9 out vss cap_cmim w=30u l=30u
xunit10 out vss cap_cmim w=30u l=30u
xunit11 out vss cap_cmim w=30u l=30u
xunit12 out vss cap_cmim w=30u l=30u
xunit13 out vss cap_cmim w=30u l=30u
xunit14 out vss cap_cmim w=30u l=30u
xunit15 out vss cap_cmim w=30u l=30u
xunit16 out vss cap_cmim w=30u l=30u
xunit17 out vss cap_cmim w=30u l=30u
xunit18 out vss cap_cmim w=30u l=30u
xunit19 out vss cap_cmim w=30u l=30u
xunit20 out vss cap_cmim w=30u l=30u
xunit21 out vss cap_cmim w=30u l=30u
xunit22 out vss cap_cmim w=30u l=30u
xunit23 out vss cap_cmim w=30u l=30u
xunit24 out vss cap_cmim w=30u l=30u
xunit25 out vss cap_cmim w=30u l=30u
xunit26 out vss cap_cmim w=30u l=30u
xunit27 out vss cap_cmim w=30u l=30u
xunit28 out vss cap_cmim w=30u l=30u
xunit29 out vss cap_cmim w=30u l=30u
xunit30 out vss cap_cmim w=30u l=30u
xunit31 out vss cap_cmim w=30u l=30u
xunit32 out vss cap_cmim w=30u l=30u
xunit33 out vss cap_cmim w=30u l=30u
xunit34 out vss cap_cmim w=30u l=30u
xunit35 out vss cap_cmim w=30u l=30u
xunit36 out vss cap_cmim w=30u l=30u
xunit37 out vss cap_cmim w=30u l=30u
xunit38 out vss cap_cmim w=30u l=30u
xunit39 out vss cap_cmim w=30u l=30u
xunit40 out vss cap_cmim w=30u l=30u
xunit41 out vss cap_cmim w=30u l=30u
xunit42 out vss cap_cmim w=30u l=30u
xunit43 out vss cap_cmim w=30u l=30u
xunit44 out vss cap_cmim w=30u l=30u
xunit45 out vss cap_cmim w=30u l=30u
xunit46 out vss cap_cmim w=30u l=30u
xunit47 out vss cap_cmim w=30u l=30u
xunit48 out vss cap_cmim w=30u l=30u
xunit49 out vss cap_cmim w=30u l=30u
xunit50 out vss cap_cmim w=30u l=30u
xunit51 out vss cap_cmim w=30u l=30u
xunit52 out vss cap_cmim w=30u l=30u
xunit53 out vss cap_cmim w=30u l=30u
xunit54 out vss cap_cmim w=30u l=30u
xunit55 out vss cap_cmim w=30u l=30u
xunit56 out vss cap_cmim w=30u l=30u
xunit57 out vss cap_cmim w=30u l=30u
xunit58 out vss cap_cmim w=30u l=30u
xunit59 out vss cap_cmim w=30u l=30u
xunit60 out vss cap_cmim w=30u l=30u
xunit61 out vss cap_cmim w=30u l=30u
xunit62 out vss cap_cmim w=30u l=30u
xunit63 out vss cap_cmim w=30u l=30u
xunit64 out vss cap_cmim w=30u l=30u
xunit65 out vss cap_cmim w=30u l=30u
xunit66 out vss cap_cmim w=30u l=30u
xunit67 out vss cap_cmim w=30u l=30u
xunit68 out vss cap_cmim w=30u l=30u
xunit69 out vss cap_cmim w=30u l=30u
xunit70 out vss cap_cmim w=30u l=30u
xunit71 out vss cap_cmim w=30u l=30u
xunit72 out vss cap_cmim w=30u l=30u
xunit73 out vss cap_cmim w=30u l=30u
xunit74 out vss cap_cmim w=30u l=30u
xunit75 out vss cap_cmim w=30u l=30u
xunit76 out vss cap_cmim w=30u l=30u
xunit77 out vss cap_cmim w=30u l=30u
xunit78 out vss cap_cmim w=30u l=30u
xunit79 out vss cap_cmim w=30u l=30u
xunit80 out vss cap_cmim w=30u l=30u
xunit81 out vss cap_cmim w=30u l=30u
xunit82 out vss cap_cmim w=30u l=30u
xunit83 out vss cap_cmim w=30u l=30u
xunit84 out vss cap_cmim w=30u l=30u
xunit85 out vss cap_cmim w=30u l=30u
xunit86 out vss cap_cmim w=30u l=30u
xunit87 out vss cap_cmim w=30u l=30u
xunit88 out vss cap_cmim w=30u l=30u
xunit89 out vss cap_cmim w=30u l=30u
xunit90 out vss cap_cmim w=30u l=30u
xunit91 out vss cap_cmim w=30u l=30u
xunit92 out vss cap_cmim w=30u l=30u
xunit93 out vss cap_cmim w=30u l=30u
xunit94 out vss cap_cmim w=30u l=30u
xunit95 out vss cap_cmim w=30u l=30u
xunit96 out vss cap_cmim w=30u l=30u
xunit97 out vss cap_cmim w=30u l=30u
xunit98 out vss cap_cmim w=30u l=30u
xunit99 out vss cap_cmim w=30u l=30u
xunit100 out vss cap_cmim w=30u l=30u
xunit101 out vss cap_cmim w=30u l=30u
xunit102 out vss cap_cmim w=30u l=30u
xunit103 out vss cap_cmim w=30u l=30u
xunit104 out vss cap_cmim w=30u l=30u
xunit105 out vss cap_cmim w=30u l=30u
xunit106 out vss cap_cmim w=30u l=30u
xunit107 out vss cap_cmim w=30u l=30u
xunit108 out vss cap_cmim w=30u l=30u
xunit109 out vss cap_cmim w=30u l=30u
xunit110 out vss cap_cmim w=30u l=30u
xunit111 out vss cap_cmim w=30u l=30u
xunit112 out vss cap_cmim w=30u l=30u
xunit113 out vss cap_cmim w=30u l=30u
xunit114 out vss cap_cmim w=30u l=30u
xunit115 out vss cap_cmim w=30u l=30u
xunit116 out vss cap_cmim w=30u l=30u
xunit117 out vss cap_cmim w=30u l=30u
xunit118 out vss cap_cmim w=30u l=30u
xunit119 out vss cap_cmim w=30u l=30u
xunit120 out vss cap_cmim w=30u l=30u
xunit121 out vss cap_cmim w=30u l=30u
xunit122 out vss cap_cmim w=30u l=30u
xunit123 out vss cap_cmim w=30u l=30u
xunit124 out vss cap_cmim w=30u l=30u
xunit125 out vss cap_cmim w=30u l=30u
xunit126 out vss cap_cmim w=30u l=30u
xunit127 out vss cap_cmim w=30u l=30u
xunit128 out vss cap_cmim w=30u l=30u
xunit129 out vss cap_cmim w=30u l=30u
xunit130 out vss cap_cmim w=30u l=30u
xunit131 out vss cap_cmim w=30u l=30u
xunit132 out vss cap_cmim w=30u l=30u
xunit133 out vss cap_cmim w=30u l=30u
xunit134 out vss cap_cmim w=30u l=30u
xunit135 out vss cap_cmim w=30u l=30u
xunit136 out vss cap_cmim w=30u l=30u
xunit137 out vss cap_cmim w=30u l=30u
xunit138 out vss cap_cmim w=30u l=30u
xunit139 out vss cap_cmim w=30u l=30u
xunit140 out vss cap_cmim w=30u l=30u

* array top-plate strap, about 4 mm of Metal5 across the array
xwire out vss cparasitic c=0.4p
.ends dashu_shunt_cap
