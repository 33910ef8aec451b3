# Deliberate test bug: the XT pin moves to a track crossing where no XT Metal1
# runs, so its Via1 landing stands alone. Applied by tests/test_layout.py to a
# copy of the stick file named below; the compiler must refuse the lone landing
# (smaller than the Metal1 minimum area, M1.d).
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "pin XT 1.20,t7\n"
replace: "pin XT 1.68,t9\n"
expect: smaller than 0.09 um2 (M1.area)
