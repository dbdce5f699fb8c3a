.subckt replica vdd vss vbp vctl vrep

* one half of the core at 1/8 of its width, 80 ua
XRT rtop vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ top source / 16
XRP vrep vrep rtop rtop sg13_lv_pmos w=40u l=0.13u ng=4 $ core pmos / 8
XRN vrep vrep rfoot vss sg13_lv_nmos w=18u l=0.18u ng=4 $ core nmos / 8
XRF rfoot vctl vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ core foot / 16

.ends replica
