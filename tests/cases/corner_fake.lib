* corner_fake.lib    library sections for the mismatch header test
.LIB mos_tt
.param fake_mos = 1
.ENDL mos_tt
.LIB mos_tt_mismatch
.param fake_mos = 1
.ENDL mos_tt_mismatch
.LIB dio_tt
.param fake_dio = 1
.ENDL dio_tt
