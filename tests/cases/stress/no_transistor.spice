* passives only
.subckt divider top middle vss
xr1 top middle vss rhigh w=0.5u l=10u
xr2 middle vss vss rhigh w=0.5u l=10u
.ends divider
