* Binary MIM capacitor array, one side

* Every unit is its own cap_mim_m3_1 instance, so each draws its own mismatch.
* The MIM top plate (c0) faces the comparator, the metal-3 bottom plate the drivers.
.subckt cdac_u1 TOP BOT
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cdac_u1

.subckt cdac_u2 TOP BOT
x0 TOP BOT cdac_u1
x1 TOP BOT cdac_u1
.ends cdac_u2

.subckt cdac_u4 TOP BOT
x0 TOP BOT cdac_u2
x1 TOP BOT cdac_u2
.ends cdac_u4

.subckt cdac_u8 TOP BOT
x0 TOP BOT cdac_u4
x1 TOP BOT cdac_u4
.ends cdac_u8

.subckt cdac_u16 TOP BOT
x0 TOP BOT cdac_u8
x1 TOP BOT cdac_u8
.ends cdac_u16

.subckt cdac_u32 TOP BOT
x0 TOP BOT cdac_u16
x1 TOP BOT cdac_u16
.ends cdac_u32

.subckt cdac_u64 TOP BOT
x0 TOP BOT cdac_u32
x1 TOP BOT cdac_u32
.ends cdac_u64

.subckt cdac_u128 TOP BOT
x0 TOP BOT cdac_u64
x1 TOP BOT cdac_u64
.ends cdac_u128

.subckt cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD VSS

* bit units, 256 in all with the dummy
x7 TOP B7 cdac_u128
x6 TOP B6 cdac_u64
x5 TOP B5 cdac_u32
x4 TOP B4 cdac_u16
x3 TOP B3 cdac_u8
x2 TOP B2 cdac_u4
x1 TOP B1 cdac_u2
x0 TOP B0 cdac_u1
xd TOP BD cdac_u1

* attenuate the top plate
* The swing of a top plate at full scale falls from 0.9 to 0.7 of the input's, so the high plate
* stays about 0.25 V under VDD at 1.62 V through the MSB trial and the comparator's release kick,
* and the conversion common mode rises 40 mV for the input pair at ss, -40 C.
* It is drawn as 86 units (0.8 pF at 9.2 fF), the ring of dummy units around the grid and one
* row below it. Being the bit units' own shape, they keep the swing free of the MIM's edge bias.
xatt64 TOP VSS cdac_u64
xatt16 TOP VSS cdac_u16
xatt4 TOP VSS cdac_u4
xatt2 TOP VSS cdac_u2
.ends cdac
