* ----------------------------------------------------------------------------
* iref_spread.sp: I0 spread over mismatch, by device group
* ----------------------------------------------------------------------------
.option num_threads=1

* Each loop device in turn gets 1 mV more threshold in a nominal run. Its
* I0 shift times its own drawn sigma (the kit's mismatch law, below) is its
* contribution. The mismatch samples of iref.sp check the sum.
vsup vstore 0 pwl(0 0 5u {vdd})
ven  enx 0 pwl(0 0 20u 0 20.01u {vdd})
ren  enx en 10k
xref vstore 0 en vbp vbn rdy anise_iref
cbp  vbp 0 270f
cbn  vbn 0 30f
crdy rdy 0 35f
.save v(vbp) @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
.tran 0.5u 300u uic
.control
set num_threads=1

* nominal
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i0 find iunit at=295u

* group mp1
let d0_mp1 = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[delvto]
let d1_mp1 = d0_mp1 + 1m
alter @m.xref.xmp1.msky130_fd_pr__pfet_01v8[delvto] = d1_mp1
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mp1 find iunit at=295u
alter @m.xref.xmp1.msky130_fd_pr__pfet_01v8[delvto] = tran1.d0_mp1

* group mp2
let d0_mp2a = @m.xref.xmp2a.msky130_fd_pr__pfet_01v8[delvto]
let d1_mp2a = d0_mp2a + 1m
alter @m.xref.xmp2a.msky130_fd_pr__pfet_01v8[delvto] = d1_mp2a
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mp2a find iunit at=295u
alter @m.xref.xmp2a.msky130_fd_pr__pfet_01v8[delvto] = tran2.d0_mp2a
let d0_mp2b = @m.xref.xmp2b.msky130_fd_pr__pfet_01v8[delvto]
let d1_mp2b = d0_mp2b + 1m
alter @m.xref.xmp2b.msky130_fd_pr__pfet_01v8[delvto] = d1_mp2b
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mp2b find iunit at=295u
alter @m.xref.xmp2b.msky130_fd_pr__pfet_01v8[delvto] = tran3.d0_mp2b

* group mp3
let d0_mp3a = @m.xref.xmp3a.msky130_fd_pr__pfet_01v8[delvto]
let d1_mp3a = d0_mp3a + 1m
alter @m.xref.xmp3a.msky130_fd_pr__pfet_01v8[delvto] = d1_mp3a
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mp3a find iunit at=295u
alter @m.xref.xmp3a.msky130_fd_pr__pfet_01v8[delvto] = tran4.d0_mp3a
let d0_mp3b = @m.xref.xmp3b.msky130_fd_pr__pfet_01v8[delvto]
let d1_mp3b = d0_mp3b + 1m
alter @m.xref.xmp3b.msky130_fd_pr__pfet_01v8[delvto] = d1_mp3b
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mp3b find iunit at=295u
alter @m.xref.xmp3b.msky130_fd_pr__pfet_01v8[delvto] = tran5.d0_mp3b

* group mn1
let d0_mn1 = @m.xref.xmn1.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn1 = d0_mn1 + 1m
alter @m.xref.xmn1.msky130_fd_pr__nfet_01v8[delvto] = d1_mn1
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn1 find iunit at=295u
alter @m.xref.xmn1.msky130_fd_pr__nfet_01v8[delvto] = tran6.d0_mn1

* group mn2
let d0_mn201 = @m.xref.xmn201.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn201 = d0_mn201 + 1m
alter @m.xref.xmn201.msky130_fd_pr__nfet_01v8[delvto] = d1_mn201
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn201 find iunit at=295u
alter @m.xref.xmn201.msky130_fd_pr__nfet_01v8[delvto] = tran7.d0_mn201
let d0_mn202 = @m.xref.xmn202.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn202 = d0_mn202 + 1m
alter @m.xref.xmn202.msky130_fd_pr__nfet_01v8[delvto] = d1_mn202
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn202 find iunit at=295u
alter @m.xref.xmn202.msky130_fd_pr__nfet_01v8[delvto] = tran8.d0_mn202
let d0_mn203 = @m.xref.xmn203.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn203 = d0_mn203 + 1m
alter @m.xref.xmn203.msky130_fd_pr__nfet_01v8[delvto] = d1_mn203
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn203 find iunit at=295u
alter @m.xref.xmn203.msky130_fd_pr__nfet_01v8[delvto] = tran9.d0_mn203
let d0_mn204 = @m.xref.xmn204.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn204 = d0_mn204 + 1m
alter @m.xref.xmn204.msky130_fd_pr__nfet_01v8[delvto] = d1_mn204
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn204 find iunit at=295u
alter @m.xref.xmn204.msky130_fd_pr__nfet_01v8[delvto] = tran10.d0_mn204
let d0_mn205 = @m.xref.xmn205.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn205 = d0_mn205 + 1m
alter @m.xref.xmn205.msky130_fd_pr__nfet_01v8[delvto] = d1_mn205
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn205 find iunit at=295u
alter @m.xref.xmn205.msky130_fd_pr__nfet_01v8[delvto] = tran11.d0_mn205
let d0_mn206 = @m.xref.xmn206.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn206 = d0_mn206 + 1m
alter @m.xref.xmn206.msky130_fd_pr__nfet_01v8[delvto] = d1_mn206
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn206 find iunit at=295u
alter @m.xref.xmn206.msky130_fd_pr__nfet_01v8[delvto] = tran12.d0_mn206
let d0_mn207 = @m.xref.xmn207.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn207 = d0_mn207 + 1m
alter @m.xref.xmn207.msky130_fd_pr__nfet_01v8[delvto] = d1_mn207
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn207 find iunit at=295u
alter @m.xref.xmn207.msky130_fd_pr__nfet_01v8[delvto] = tran13.d0_mn207
let d0_mn208 = @m.xref.xmn208.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn208 = d0_mn208 + 1m
alter @m.xref.xmn208.msky130_fd_pr__nfet_01v8[delvto] = d1_mn208
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn208 find iunit at=295u
alter @m.xref.xmn208.msky130_fd_pr__nfet_01v8[delvto] = tran14.d0_mn208
let d0_mn209 = @m.xref.xmn209.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn209 = d0_mn209 + 1m
alter @m.xref.xmn209.msky130_fd_pr__nfet_01v8[delvto] = d1_mn209
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn209 find iunit at=295u
alter @m.xref.xmn209.msky130_fd_pr__nfet_01v8[delvto] = tran15.d0_mn209
let d0_mn210 = @m.xref.xmn210.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn210 = d0_mn210 + 1m
alter @m.xref.xmn210.msky130_fd_pr__nfet_01v8[delvto] = d1_mn210
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn210 find iunit at=295u
alter @m.xref.xmn210.msky130_fd_pr__nfet_01v8[delvto] = tran16.d0_mn210
let d0_mn211 = @m.xref.xmn211.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn211 = d0_mn211 + 1m
alter @m.xref.xmn211.msky130_fd_pr__nfet_01v8[delvto] = d1_mn211
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn211 find iunit at=295u
alter @m.xref.xmn211.msky130_fd_pr__nfet_01v8[delvto] = tran17.d0_mn211
let d0_mn212 = @m.xref.xmn212.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn212 = d0_mn212 + 1m
alter @m.xref.xmn212.msky130_fd_pr__nfet_01v8[delvto] = d1_mn212
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn212 find iunit at=295u
alter @m.xref.xmn212.msky130_fd_pr__nfet_01v8[delvto] = tran18.d0_mn212
let d0_mn213 = @m.xref.xmn213.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn213 = d0_mn213 + 1m
alter @m.xref.xmn213.msky130_fd_pr__nfet_01v8[delvto] = d1_mn213
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn213 find iunit at=295u
alter @m.xref.xmn213.msky130_fd_pr__nfet_01v8[delvto] = tran19.d0_mn213
let d0_mn214 = @m.xref.xmn214.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn214 = d0_mn214 + 1m
alter @m.xref.xmn214.msky130_fd_pr__nfet_01v8[delvto] = d1_mn214
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn214 find iunit at=295u
alter @m.xref.xmn214.msky130_fd_pr__nfet_01v8[delvto] = tran20.d0_mn214
let d0_mn215 = @m.xref.xmn215.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn215 = d0_mn215 + 1m
alter @m.xref.xmn215.msky130_fd_pr__nfet_01v8[delvto] = d1_mn215
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn215 find iunit at=295u
alter @m.xref.xmn215.msky130_fd_pr__nfet_01v8[delvto] = tran21.d0_mn215
let d0_mn216 = @m.xref.xmn216.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn216 = d0_mn216 + 1m
alter @m.xref.xmn216.msky130_fd_pr__nfet_01v8[delvto] = d1_mn216
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn216 find iunit at=295u
alter @m.xref.xmn216.msky130_fd_pr__nfet_01v8[delvto] = tran22.d0_mn216
let d0_mn217 = @m.xref.xmn217.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn217 = d0_mn217 + 1m
alter @m.xref.xmn217.msky130_fd_pr__nfet_01v8[delvto] = d1_mn217
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn217 find iunit at=295u
alter @m.xref.xmn217.msky130_fd_pr__nfet_01v8[delvto] = tran23.d0_mn217
let d0_mn218 = @m.xref.xmn218.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn218 = d0_mn218 + 1m
alter @m.xref.xmn218.msky130_fd_pr__nfet_01v8[delvto] = d1_mn218
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn218 find iunit at=295u
alter @m.xref.xmn218.msky130_fd_pr__nfet_01v8[delvto] = tran24.d0_mn218
let d0_mn219 = @m.xref.xmn219.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn219 = d0_mn219 + 1m
alter @m.xref.xmn219.msky130_fd_pr__nfet_01v8[delvto] = d1_mn219
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn219 find iunit at=295u
alter @m.xref.xmn219.msky130_fd_pr__nfet_01v8[delvto] = tran25.d0_mn219
let d0_mn220 = @m.xref.xmn220.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn220 = d0_mn220 + 1m
alter @m.xref.xmn220.msky130_fd_pr__nfet_01v8[delvto] = d1_mn220
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn220 find iunit at=295u
alter @m.xref.xmn220.msky130_fd_pr__nfet_01v8[delvto] = tran26.d0_mn220
let d0_mn221 = @m.xref.xmn221.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn221 = d0_mn221 + 1m
alter @m.xref.xmn221.msky130_fd_pr__nfet_01v8[delvto] = d1_mn221
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn221 find iunit at=295u
alter @m.xref.xmn221.msky130_fd_pr__nfet_01v8[delvto] = tran27.d0_mn221
let d0_mn222 = @m.xref.xmn222.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn222 = d0_mn222 + 1m
alter @m.xref.xmn222.msky130_fd_pr__nfet_01v8[delvto] = d1_mn222
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn222 find iunit at=295u
alter @m.xref.xmn222.msky130_fd_pr__nfet_01v8[delvto] = tran28.d0_mn222
let d0_mn223 = @m.xref.xmn223.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn223 = d0_mn223 + 1m
alter @m.xref.xmn223.msky130_fd_pr__nfet_01v8[delvto] = d1_mn223
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn223 find iunit at=295u
alter @m.xref.xmn223.msky130_fd_pr__nfet_01v8[delvto] = tran29.d0_mn223
let d0_mn224 = @m.xref.xmn224.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn224 = d0_mn224 + 1m
alter @m.xref.xmn224.msky130_fd_pr__nfet_01v8[delvto] = d1_mn224
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn224 find iunit at=295u
alter @m.xref.xmn224.msky130_fd_pr__nfet_01v8[delvto] = tran30.d0_mn224
let d0_mn225 = @m.xref.xmn225.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn225 = d0_mn225 + 1m
alter @m.xref.xmn225.msky130_fd_pr__nfet_01v8[delvto] = d1_mn225
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn225 find iunit at=295u
alter @m.xref.xmn225.msky130_fd_pr__nfet_01v8[delvto] = tran31.d0_mn225
let d0_mn226 = @m.xref.xmn226.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn226 = d0_mn226 + 1m
alter @m.xref.xmn226.msky130_fd_pr__nfet_01v8[delvto] = d1_mn226
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn226 find iunit at=295u
alter @m.xref.xmn226.msky130_fd_pr__nfet_01v8[delvto] = tran32.d0_mn226
let d0_mn227 = @m.xref.xmn227.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn227 = d0_mn227 + 1m
alter @m.xref.xmn227.msky130_fd_pr__nfet_01v8[delvto] = d1_mn227
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn227 find iunit at=295u
alter @m.xref.xmn227.msky130_fd_pr__nfet_01v8[delvto] = tran33.d0_mn227
let d0_mn228 = @m.xref.xmn228.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn228 = d0_mn228 + 1m
alter @m.xref.xmn228.msky130_fd_pr__nfet_01v8[delvto] = d1_mn228
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn228 find iunit at=295u
alter @m.xref.xmn228.msky130_fd_pr__nfet_01v8[delvto] = tran34.d0_mn228
let d0_mn229 = @m.xref.xmn229.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn229 = d0_mn229 + 1m
alter @m.xref.xmn229.msky130_fd_pr__nfet_01v8[delvto] = d1_mn229
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn229 find iunit at=295u
alter @m.xref.xmn229.msky130_fd_pr__nfet_01v8[delvto] = tran35.d0_mn229
let d0_mn230 = @m.xref.xmn230.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn230 = d0_mn230 + 1m
alter @m.xref.xmn230.msky130_fd_pr__nfet_01v8[delvto] = d1_mn230
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn230 find iunit at=295u
alter @m.xref.xmn230.msky130_fd_pr__nfet_01v8[delvto] = tran36.d0_mn230
let d0_mn231 = @m.xref.xmn231.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn231 = d0_mn231 + 1m
alter @m.xref.xmn231.msky130_fd_pr__nfet_01v8[delvto] = d1_mn231
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn231 find iunit at=295u
alter @m.xref.xmn231.msky130_fd_pr__nfet_01v8[delvto] = tran37.d0_mn231
let d0_mn232 = @m.xref.xmn232.msky130_fd_pr__nfet_01v8[delvto]
let d1_mn232 = d0_mn232 + 1m
alter @m.xref.xmn232.msky130_fd_pr__nfet_01v8[delvto] = d1_mn232
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mn232 find iunit at=295u
alter @m.xref.xmn232.msky130_fd_pr__nfet_01v8[delvto] = tran38.d0_mn232

* group md
let d0_md1 = @m.xref.xmd1.msky130_fd_pr__nfet_01v8[delvto]
let d1_md1 = d0_md1 + 1m
alter @m.xref.xmd1.msky130_fd_pr__nfet_01v8[delvto] = d1_md1
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_md1 find iunit at=295u
alter @m.xref.xmd1.msky130_fd_pr__nfet_01v8[delvto] = tran39.d0_md1
let d0_md2 = @m.xref.xmd2.msky130_fd_pr__nfet_01v8[delvto]
let d1_md2 = d0_md2 + 1m
alter @m.xref.xmd2.msky130_fd_pr__nfet_01v8[delvto] = d1_md2
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_md2 find iunit at=295u
alter @m.xref.xmd2.msky130_fd_pr__nfet_01v8[delvto] = tran40.d0_md2
let d0_md3 = @m.xref.xmd3.msky130_fd_pr__nfet_01v8[delvto]
let d1_md3 = d0_md3 + 1m
alter @m.xref.xmd3.msky130_fd_pr__nfet_01v8[delvto] = d1_md3
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_md3 find iunit at=295u
alter @m.xref.xmd3.msky130_fd_pr__nfet_01v8[delvto] = tran41.d0_md3

* group mr
let d0_mr1 = @m.xref.xmr1.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr1 = d0_mr1 + 1m
alter @m.xref.xmr1.msky130_fd_pr__nfet_01v8[delvto] = d1_mr1
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr1 find iunit at=295u
alter @m.xref.xmr1.msky130_fd_pr__nfet_01v8[delvto] = tran42.d0_mr1
let d0_mr2 = @m.xref.xmr2.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr2 = d0_mr2 + 1m
alter @m.xref.xmr2.msky130_fd_pr__nfet_01v8[delvto] = d1_mr2
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr2 find iunit at=295u
alter @m.xref.xmr2.msky130_fd_pr__nfet_01v8[delvto] = tran43.d0_mr2
let d0_mr3 = @m.xref.xmr3.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr3 = d0_mr3 + 1m
alter @m.xref.xmr3.msky130_fd_pr__nfet_01v8[delvto] = d1_mr3
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr3 find iunit at=295u
alter @m.xref.xmr3.msky130_fd_pr__nfet_01v8[delvto] = tran44.d0_mr3
let d0_mr4 = @m.xref.xmr4.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr4 = d0_mr4 + 1m
alter @m.xref.xmr4.msky130_fd_pr__nfet_01v8[delvto] = d1_mr4
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr4 find iunit at=295u
alter @m.xref.xmr4.msky130_fd_pr__nfet_01v8[delvto] = tran45.d0_mr4
let d0_mr5 = @m.xref.xmr5.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr5 = d0_mr5 + 1m
alter @m.xref.xmr5.msky130_fd_pr__nfet_01v8[delvto] = d1_mr5
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr5 find iunit at=295u
alter @m.xref.xmr5.msky130_fd_pr__nfet_01v8[delvto] = tran46.d0_mr5
let d0_mr6 = @m.xref.xmr6.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr6 = d0_mr6 + 1m
alter @m.xref.xmr6.msky130_fd_pr__nfet_01v8[delvto] = d1_mr6
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr6 find iunit at=295u
alter @m.xref.xmr6.msky130_fd_pr__nfet_01v8[delvto] = tran47.d0_mr6
let d0_mr7 = @m.xref.xmr7.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr7 = d0_mr7 + 1m
alter @m.xref.xmr7.msky130_fd_pr__nfet_01v8[delvto] = d1_mr7
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr7 find iunit at=295u
alter @m.xref.xmr7.msky130_fd_pr__nfet_01v8[delvto] = tran48.d0_mr7
let d0_mr8 = @m.xref.xmr8.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr8 = d0_mr8 + 1m
alter @m.xref.xmr8.msky130_fd_pr__nfet_01v8[delvto] = d1_mr8
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr8 find iunit at=295u
alter @m.xref.xmr8.msky130_fd_pr__nfet_01v8[delvto] = tran49.d0_mr8
let d0_mr9 = @m.xref.xmr9.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr9 = d0_mr9 + 1m
alter @m.xref.xmr9.msky130_fd_pr__nfet_01v8[delvto] = d1_mr9
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr9 find iunit at=295u
alter @m.xref.xmr9.msky130_fd_pr__nfet_01v8[delvto] = tran50.d0_mr9
let d0_mr10 = @m.xref.xmr10.msky130_fd_pr__nfet_01v8[delvto]
let d1_mr10 = d0_mr10 + 1m
alter @m.xref.xmr10.msky130_fd_pr__nfet_01v8[delvto] = d1_mr10
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mr10 find iunit at=295u
alter @m.xref.xmr10.msky130_fd_pr__nfet_01v8[delvto] = tran51.d0_mr10

* group mrn
let d0_mrn01 = @m.xref.xmrn01.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn01 = d0_mrn01 + 1m
alter @m.xref.xmrn01.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn01
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn01 find iunit at=295u
alter @m.xref.xmrn01.msky130_fd_pr__nfet_01v8[delvto] = tran52.d0_mrn01
let d0_mrn02 = @m.xref.xmrn02.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn02 = d0_mrn02 + 1m
alter @m.xref.xmrn02.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn02
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn02 find iunit at=295u
alter @m.xref.xmrn02.msky130_fd_pr__nfet_01v8[delvto] = tran53.d0_mrn02
let d0_mrn03 = @m.xref.xmrn03.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn03 = d0_mrn03 + 1m
alter @m.xref.xmrn03.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn03
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn03 find iunit at=295u
alter @m.xref.xmrn03.msky130_fd_pr__nfet_01v8[delvto] = tran54.d0_mrn03
let d0_mrn04 = @m.xref.xmrn04.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn04 = d0_mrn04 + 1m
alter @m.xref.xmrn04.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn04
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn04 find iunit at=295u
alter @m.xref.xmrn04.msky130_fd_pr__nfet_01v8[delvto] = tran55.d0_mrn04
let d0_mrn05 = @m.xref.xmrn05.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn05 = d0_mrn05 + 1m
alter @m.xref.xmrn05.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn05
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn05 find iunit at=295u
alter @m.xref.xmrn05.msky130_fd_pr__nfet_01v8[delvto] = tran56.d0_mrn05
let d0_mrn06 = @m.xref.xmrn06.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn06 = d0_mrn06 + 1m
alter @m.xref.xmrn06.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn06
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn06 find iunit at=295u
alter @m.xref.xmrn06.msky130_fd_pr__nfet_01v8[delvto] = tran57.d0_mrn06
let d0_mrn07 = @m.xref.xmrn07.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn07 = d0_mrn07 + 1m
alter @m.xref.xmrn07.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn07
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn07 find iunit at=295u
alter @m.xref.xmrn07.msky130_fd_pr__nfet_01v8[delvto] = tran58.d0_mrn07
let d0_mrn08 = @m.xref.xmrn08.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn08 = d0_mrn08 + 1m
alter @m.xref.xmrn08.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn08
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn08 find iunit at=295u
alter @m.xref.xmrn08.msky130_fd_pr__nfet_01v8[delvto] = tran59.d0_mrn08
let d0_mrn09 = @m.xref.xmrn09.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn09 = d0_mrn09 + 1m
alter @m.xref.xmrn09.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn09
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn09 find iunit at=295u
alter @m.xref.xmrn09.msky130_fd_pr__nfet_01v8[delvto] = tran60.d0_mrn09
let d0_mrn10 = @m.xref.xmrn10.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn10 = d0_mrn10 + 1m
alter @m.xref.xmrn10.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn10
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn10 find iunit at=295u
alter @m.xref.xmrn10.msky130_fd_pr__nfet_01v8[delvto] = tran61.d0_mrn10
let d0_mrn11 = @m.xref.xmrn11.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn11 = d0_mrn11 + 1m
alter @m.xref.xmrn11.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn11
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn11 find iunit at=295u
alter @m.xref.xmrn11.msky130_fd_pr__nfet_01v8[delvto] = tran62.d0_mrn11
let d0_mrn12 = @m.xref.xmrn12.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn12 = d0_mrn12 + 1m
alter @m.xref.xmrn12.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn12
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn12 find iunit at=295u
alter @m.xref.xmrn12.msky130_fd_pr__nfet_01v8[delvto] = tran63.d0_mrn12
let d0_mrn13 = @m.xref.xmrn13.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn13 = d0_mrn13 + 1m
alter @m.xref.xmrn13.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn13
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn13 find iunit at=295u
alter @m.xref.xmrn13.msky130_fd_pr__nfet_01v8[delvto] = tran64.d0_mrn13
let d0_mrn14 = @m.xref.xmrn14.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn14 = d0_mrn14 + 1m
alter @m.xref.xmrn14.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn14
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn14 find iunit at=295u
alter @m.xref.xmrn14.msky130_fd_pr__nfet_01v8[delvto] = tran65.d0_mrn14
let d0_mrn15 = @m.xref.xmrn15.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn15 = d0_mrn15 + 1m
alter @m.xref.xmrn15.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn15
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn15 find iunit at=295u
alter @m.xref.xmrn15.msky130_fd_pr__nfet_01v8[delvto] = tran66.d0_mrn15
let d0_mrn16 = @m.xref.xmrn16.msky130_fd_pr__nfet_01v8[delvto]
let d1_mrn16 = d0_mrn16 + 1m
alter @m.xref.xmrn16.msky130_fd_pr__nfet_01v8[delvto] = d1_mrn16
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrn16 find iunit at=295u
alter @m.xref.xmrn16.msky130_fd_pr__nfet_01v8[delvto] = tran67.d0_mrn16

* group mrp
let d0_mrp = @m.xref.xmrp.msky130_fd_pr__pfet_01v8[delvto]
let d1_mrp = d0_mrp + 1m
alter @m.xref.xmrp.msky130_fd_pr__pfet_01v8[delvto] = d1_mrp
run
let iunit = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran i_mrp find iunit at=295u
alter @m.xref.xmrp.msky130_fd_pr__pfet_01v8[delvto] = tran68.d0_mrp

* contributions in percent of I0, one sigma
let s_mp1_pct = 100 * sqrt(((tran2.i_mp1 - tran1.i0) / tran1.i0 * 2.9280)^2)
let s_mp2_pct = 100 * sqrt(((tran3.i_mp2a - tran1.i0) / tran1.i0 * 2.9280)^2 + ((tran4.i_mp2b - tran1.i0) / tran1.i0 * 2.9280)^2)
let s_mp3_pct = 100 * sqrt(((tran5.i_mp3a - tran1.i0) / tran1.i0 * 2.9280)^2 + ((tran6.i_mp3b - tran1.i0) / tran1.i0 * 2.9280)^2)
let s_mn1_pct = 100 * sqrt(((tran7.i_mn1 - tran1.i0) / tran1.i0 * 2.0732)^2)
let s_mn2_pct = 100 * sqrt(((tran8.i_mn201 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran9.i_mn202 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran10.i_mn203 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran11.i_mn204 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran12.i_mn205 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran13.i_mn206 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran14.i_mn207 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran15.i_mn208 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran16.i_mn209 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran17.i_mn210 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran18.i_mn211 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran19.i_mn212 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran20.i_mn213 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran21.i_mn214 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran22.i_mn215 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran23.i_mn216 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran24.i_mn217 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran25.i_mn218 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran26.i_mn219 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran27.i_mn220 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran28.i_mn221 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran29.i_mn222 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran30.i_mn223 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran31.i_mn224 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran32.i_mn225 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran33.i_mn226 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran34.i_mn227 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran35.i_mn228 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran36.i_mn229 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran37.i_mn230 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran38.i_mn231 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran39.i_mn232 - tran1.i0) / tran1.i0 * 2.0732)^2)
let s_md_pct = 100 * sqrt(((tran40.i_md1 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran41.i_md2 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran42.i_md3 - tran1.i0) / tran1.i0 * 2.7538)^2)
let s_mr_pct = 100 * sqrt(((tran43.i_mr1 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran44.i_mr2 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran45.i_mr3 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran46.i_mr4 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran47.i_mr5 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran48.i_mr6 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran49.i_mr7 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran50.i_mr8 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran51.i_mr9 - tran1.i0) / tran1.i0 * 2.7538)^2 + ((tran52.i_mr10 - tran1.i0) / tran1.i0 * 2.7538)^2)
let s_mrn_pct = 100 * sqrt(((tran53.i_mrn01 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran54.i_mrn02 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran55.i_mrn03 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran56.i_mrn04 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran57.i_mrn05 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran58.i_mrn06 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran59.i_mrn07 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran60.i_mrn08 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran61.i_mrn09 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran62.i_mrn10 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran63.i_mrn11 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran64.i_mrn12 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran65.i_mrn13 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran66.i_mrn14 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran67.i_mrn15 - tran1.i0) / tran1.i0 * 2.0732)^2 + ((tran68.i_mrn16 - tran1.i0) / tran1.i0 * 2.0732)^2)
let s_mrp_pct = 100 * sqrt(((tran69.i_mrp - tran1.i0) / tran1.i0 * 2.9280)^2)
let sigma_pct = sqrt(s_mp1_pct^2 + s_mp2_pct^2 + s_mp3_pct^2 + s_mn1_pct^2 + s_mn2_pct^2 + s_md_pct^2 + s_mr_pct^2 + s_mrn_pct^2 + s_mrp_pct^2)
let i0_na = 1e9 * tran1.i0
print i0_na sigma_pct s_mp1_pct s_mp2_pct s_mp3_pct s_mn1_pct s_mn2_pct s_md_pct s_mr_pct s_mrn_pct s_mrp_pct
.endc
.end
