scratch device check
vd d 0 0.6
vg g 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.control
op
print @n.xm1.nsg13_lv_nmos[gm]
.endc
.end
