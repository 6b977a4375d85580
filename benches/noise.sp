input noise of the ota and the tuning buffer at 100 khz
.include $ROOT/benches/fixtures.spice
.param level=0.9

XBIAS VDD 0 VDD IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
* other bias legs terminated as in their blocks
XTRM IB_RM IB_RM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRA IB_RA IB_RA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFM IB_FM IB_FM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFA IB_FA IB_FA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota as a follower; a dc-only source moves FILT to the level with INN at 0.9 V
XOTA VDD 0 VDD OTA_IN OTA_INN FILT IB_OTA ota
VOTA OTA_IN 0 dc 0.9 ac 1
VSH FILT OTA_INN dc {level - 0.9}
CFILT FILT 0 0.6p

* buffer as a follower with its real load
XBUF VDD 0 VDD BUF_IN VTUNE VTUNE IB_BUF tune_buffer
VBUF BUF_IN 0 dc {level} ac 1
XLOAD VTUNE vtune_load

VDD VDD 0 {vdd}
XIB IBIAS ibias_source

.control
let ota = 0
let buffer = 0
foreach level 0.5 0.9 1.3
  alterparam level = $level
  reset
  noise v(filt) vota lin 1 100k 100k
  setplot noise1
  let density = inoise_spectrum * 1e9
  echo "level $level: ota $&density nV/rtHz"
  if density > const.ota
    let const.ota = density
  end
  setplot const
  destroy all
  noise v(vtune) vbuf lin 1 100k 100k
  setplot noise1
  let density = inoise_spectrum * 1e9
  echo "level $level: buffer $&density nV/rtHz"
  if density > const.buffer
    let const.buffer = density
  end
  setplot const
  destroy all
end
let input_nv = sqrt(ota^2 + buffer^2)
echo "ota_nv = $&ota"
echo "buffer_nv = $&buffer"
echo "input_nv = $&input_nv"
.endc
.end
