.subckt unit_array D_IN D_HI D_LO G VDD

* UNITS
* Every unit is w/l 150 and 255 um2, so one unit's current sigma stays near 0.5 % in weak inversion.
* The dummy ring of the drawn array is omitted here; it carries no current and is added in layout.

* DIODE SIDE
xin01 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin02 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin03 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin04 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin05 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin06 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin07 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin08 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin09 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin10 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin11 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin12 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin13 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin14 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin15 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin16 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin17 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin18 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin19 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin20 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin21 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin22 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin23 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin24 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin25 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin26 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin27 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin28 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin29 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin30 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin31 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin32 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin33 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin34 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin35 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin36 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin37 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin38 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin39 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin40 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin41 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin42 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin43 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin44 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin45 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin46 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin47 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin48 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin49 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xin50 D_IN G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8

* HIGH RANGE
xhi01 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi02 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi03 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi04 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi05 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi06 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi07 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi08 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi09 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi10 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi11 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi12 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi13 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi14 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi15 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi16 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi17 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi18 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi19 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi20 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi21 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi22 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi23 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi24 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi25 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi26 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi27 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi28 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi29 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi30 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi31 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi32 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi33 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi34 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi35 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi36 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi37 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi38 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi39 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi40 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi41 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi42 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi43 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi44 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi45 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi46 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi47 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi48 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi49 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8
xhi50 D_HI G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8

* LOW RANGE
xlo01 D_LO G VDD VDD sg13_lv_pmos w=196u l=1.3u ng=8

.ends unit_array
