agref npn13G2 mismatch draw per instance
* Three single units side by side at 1 uA each. In a mismatch sample every
* instance must draw its own IS, so the VBE differences move from sample to sample
i1 0 b1 1u
i2 0 b2 1u
i3 0 b3 1u
xq1 b1 b1 0 0 npn13G2 Nx=1 selft=0
xq2 b2 b2 0 0 npn13G2 Nx=1 selft=0
xq3 b3 b3 0 0 npn13G2 Nx=1 selft=0

.control
op
let d12_uv = 1e6*(v(b1) - v(b2))
let d13_uv = 1e6*(v(b1) - v(b3))
let vbe1_v = v(b1)
print vbe1_v d12_uv d13_uv
.endc
.end
