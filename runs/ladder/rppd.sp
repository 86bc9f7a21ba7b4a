* one ladder segment of the kit's rppd, 12.5 mV across it near the middle tap
.include corner.sp
Vschematic top 0 1.05625
Vextracted post 0 1.05625
Vbottom bottom 0 1.04375
X1 top bottom 0 rppd w=10u l=3.6u b=0
X2 post bottom 0 rppd w=10u l=3.6u b=0 postsim=1
.control
set num_threads=1
op
let schematic_ohm = 12.5m / -i(Vschematic)
let extracted_ohm = 12.5m / -i(Vextracted)
print schematic_ohm extracted_ohm
.endc
.end
