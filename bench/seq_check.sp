Crabgap sequencer check on transistors
* Outside signoff: put the kit's MOS corner, sg13g2_stdcell.spice, build/crabgap_seq.spice
* and .param vddd ahead of this deck, and run ngspice with the kit's .spiceinit.

.option method=gear reltol=1e-4

* Supplies, loads apart from the sequencers
vddd      vddd      0 {vddd}
vddd_late vddd_late 0 {vddd}
vload     vload     0 {vddd}

* Clock, 10 MHz, first rising edge at 25 ns
vclk clk_source 0 pulse(0 {vddd} 24n 1n 1n 49n 100n)
rclk clk_source clk 1k
cclk clk 0 20f $ wire estimate

* PD falls at 0.5 us
vpd pd_source 0 pwl(0 {vddd} 500n {vddd} 501n 0)
rpd pd_source pd 1k
cpd pd 0 20f $ wire estimate

* ALIVE on time and late
valive alive_source 0 pwl(0 0 1000n 0 1001n {vddd})
ralive alive_source alive 1k
calive alive 0 20f $ wire estimate
valive_late alive_late_source 0 pwl(0 0 6000n 0 6001n {vddd})
ralive_late alive_late_source alive_late 1k
calive_late alive_late 0 20f $ wire estimate

* EN1V0 high through PD, dropped at 3 us while running; low for the late sequencer
ven1v0 en1v0_source 0 pwl(0 {vddd} 3000n {vddd} 3001n 0)
ren1v0 en1v0_source en1v0 1k
cen1v0 en1v0 0 20f $ wire estimate
ven1v0_low en1v0_low 0 0

* Sequencers
xseq  clk pd alive      en1v0     en      kick      pre      ready      en1v0_on      vddd      0 crabgap_seq
xlate clk pd alive_late en1v0_low en_late kick_late pre_late ready_late en1v0_on_late vddd_late 0 crabgap_seq

* Next stage stand-ins
xload_en            en_b            en            vload 0 sg13g2_inv_1
xload_kick          kick_b          kick          vload 0 sg13g2_inv_1
xload_pre           pre_b           pre           vload 0 sg13g2_inv_1
xload_ready         ready_b         ready         vload 0 sg13g2_inv_1
xload_en_late       en_late_b       en_late       vload 0 sg13g2_inv_1
xload_kick_late     kick_late_b     kick_late     vload 0 sg13g2_inv_1
xload_pre_late      pre_late_b      pre_late      vload 0 sg13g2_inv_1
xload_ready_late    ready_late_b    ready_late    vload 0 sg13g2_inv_1
xload_en1v0_on      en1v0_on_b      en1v0_on      vload 0 sg13g2_inv_1
xload_en1v0_on_late en1v0_on_late_b en1v0_on_late vload 0 sg13g2_inv_1

.save v(en) v(kick) v(pre) v(ready) v(en1v0_on) v(kick_late) v(pre_late) v(ready_late) v(en1v0_on_late)
+ i(vddd) i(vddd_late)
.tran 1n 9.6u

* Edges, in time after PD falls
.meas tran t_en      when v(en)='vddd/2' rise=1
.meas tran t_kick_up when v(kick)='vddd/2' rise=1
.meas tran t_kick_dn when v(kick)='vddd/2' fall=1
.meas tran t_pre_up  when v(pre)='vddd/2' rise=1
.meas tran t_pre_dn  when v(pre)='vddd/2' fall=1
.meas tran t_ready   when v(ready)='vddd/2' rise=1
.meas tran en_delay_ns   param='(t_en - 500n) / 1n'
.meas tran kick_start_us param='(t_kick_up - 500n) / 1u'
.meas tran kick_end_us   param='(t_kick_dn - 500n) / 1u'
.meas tran pre_start_us  param='(t_pre_up - 500n) / 1u'
.meas tran pre_end_us    param='(t_pre_dn - 500n) / 1u'
.meas tran ready_us      param='(t_ready - 500n) / 1u'

* EN1V0_ON: low in PD, up with EN, held when EN1V0 falls while running
.meas tran t_en1v0_on          when v(en1v0_on)='vddd/2' rise=1
.meas tran en1v0_on_delay_ns   param='(t_en1v0_on - 500n) / 1n'
.meas tran en1v0_on_max_pd_v   max v(en1v0_on) from=10n to=490n
.meas tran en1v0_on_min_after_v min v(en1v0_on) from=600n to=9.6u
.meas tran late_en1v0_on_max_v max v(en1v0_on_late) from=10n to=9.6u

* Supply current while counting and once the clock is gated
.meas tran i_counting    avg i(vddd) from=1.5u to=2.5u
.meas tran i_after_ready avg i(vddd) from=5.5u to=6.5u
.meas tran seq_counting_ua    param='-i_counting / 1u'
.meas tran seq_after_ready_ua param='-i_after_ready / 1u'

* Levels after READY
.meas tran ready_min_after_v min v(ready) from=5.5u to=9.6u
.meas tran kick_max_after_v  max v(kick) from=5.5u to=9.6u
.meas tran pre_max_after_v   max v(pre) from=5.5u to=9.6u

* Late ALIVE, READY must wait for it
.meas tran t_late_pre_dn when v(pre_late)='vddd/2' fall=1
.meas tran t_late_ready  when v(ready_late)='vddd/2' rise=1
.meas tran late_pre_end_us           param='(t_late_pre_dn - 500n) / 1u'
.meas tran late_ready_us             param='(t_late_ready - 500n) / 1u'
.meas tran late_ready_after_alive_us param='(t_late_ready - 6000n) / 1u'
.meas tran late_ready_max_before_v   max v(ready_late) from=0 to=6u

.end
