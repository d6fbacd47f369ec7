model: the Verilog-A strip with the sequencer, a 64-slot packet at 300 uV with the input noise source

* Slots start at first_enable + k us. Each of the 32 symbols takes two slots from slot 3 on, and its
* pulse starts 20 ns after the enable of its slot.
.param tone_mhz=@tone_mhz@ amp=300u first_enable=65.2n

.control
pre_osdi @osdi@
.endc

.include @header@
.include @card@
.include @root@/benches/sequencer_sources.inc

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50

* SEQUENCER
.include @root@/syn/sequencer_cosim.spice
Xseq clk rst_n run en_seq pre_seq rel_seq vdd 0 sequencer_cosim
Ren en_seq en 200
Rpre pre_seq pre 200
Rrel rel_seq rel 200

* MIXER SOURCE WITH ITS INPUT NOISE
Vpulse pulse 0 pwl(@pulses@)
Anoise [%vd(noise 0)] input_noise
.model input_noise filesource (file="@noise_file@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Bsp sp 0 v = {vdd/2} + 0.5*({amp}*v(pulse)*sin(2*pi*{tone_mhz*1e6}*time) + v(noise))
Bsn sn 0 v = {vdd/2} - 0.5*({amp}*v(pulse)*sin(2*pi*{tone_mhz*1e6}*time) + v(noise))
Rsp sp inp 500
Rsn sn inn 500

* MODEL UNDER TEST
Ndut inp inn iref en pre rel det det_ref vdd 0 ifchain_fit

* DEMODULATOR LOAD
Cdet det 0 0.3p
Rdet det 0 250meg
Cdet_ref det_ref 0 0.3p
Rdet_ref det_ref 0 250meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det) v(det_ref) v(en)
tran 50p @stop@ 0 @noise_step@
let vdet = v(det) - v(det_ref)
let enable = v(en)
wrdata model_packet_@tone_mhz@.dat vdet enable
.endc
.end
