local loop gains: ota, tuning buffer, replica-bias loops and dump followers
.include $ROOT/benches/fixtures.spice
.param level=0.5

XBIAS VDD 0 VDD IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD RIN_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD RIN_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID FIN_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT FIN_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XOTA VDD 0 VDD VMID OIN FILT IB_OTA ota
XNET X FILT 0 filter_network
XBUF VDD 0 VDD FILT BIN VTUNE IB_BUF tune_buffer
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* route loads as in loop_filter; the core's own wiring comes from its extraction
CWT VTUNE 0 60f
CWGM PG_M 0 3f
CWGA PG_A 0 3f
CWRM REP_M 0 4f
CWRA REP_A 0 4f
CWDM DMP_M 0 4f
CWDA DMP_A 0 4f

XLOAD VTUNE vtune_load

VDD VDD 0 {vdd}
VMID VMID 0 0.9

* pumps idle: currents steered to the dump nodes
VUP UP 0 0
VUPB UPB 0 {vdd}
VDN DN 0 0
VDNB DNB 0 {vdd}

XIB IBIAS ibias_source

* the filter integrates, so a 1 gohm path and a current into X hold FILT at the level
RDC FILT X 1g
IDC 0 X {(0.9 - level) * 1e-9}

* injection at each loop's input gate: a series voltage source and a shunt current source, for the
* combined (middlebrook) loop gain, which holds whatever the impedances on either side of the break
VIO OIN X dc 0 ac 0
VIB BIN VTUNE dc 0 ac 0
VIRM RIN_M REP_M dc 0 ac 0
VIRA RIN_A REP_A dc 0 ac 0
VIFM FIN_M DMP_M dc 0 ac 0
VIFA FIN_A DMP_A dc 0 ac 0
IIO 0 OIN dc 0 ac 0
IIB 0 BIN dc 0 ac 0
IIRM 0 RIN_M dc 0 ac 0
IIRA 0 RIN_A dc 0 ac 0
IIFM 0 FIN_M dc 0 ac 0
IIFA 0 FIN_A dc 0 ac 0

.control
* each loop: voltage source, current source, drive-side node, gate-side node, figure
set sources = ( vio vib virm vira vifm vifa )
set currents = ( iio iib iirm iira iifm iifa )
set drives = ( x vtune rep_m rep_a dmp_m dmp_a )
set gates = ( oin bin rin_m rin_a fin_m fin_a )
set figures = ( ota buffer replica replica dump dump )
let ota = 180
let buffer = 180
let replica = 180
let dump = 180
foreach level 0.5 1.3
  alterparam level = $level
  reset
  let k = 1
  while k <= 6
    set source = $sources[$&k]
    set current = $currents[$&k]
    set drive = $drives[$&k]
    set gate = $gates[$&k]
    set figure = $figures[$&k]

    * voltage injection
    alter $source ac = 1
    ac dec 40 1k 10g
    let tv = -v($drive) / v($gate)
    let tv_db = db(tv)
    let tv_phase = 180 / pi * cph(tv)
    meas ac tv_crossing when tv_db=0 fall=1
    meas ac tv_phase_at find tv_phase at=tv_crossing
    let tv_margin = 180 + tv_phase_at
    set voltage_plot = $curplot
    alter $source ac = 0

    * current injection; the source's branch current flows from the gate side to the drive side
    alter $current ac = 1
    ac dec 40 1k 10g
    let ti = i($source) / (1 - i($source))
    let tv = {$voltage_plot}.tv
    let gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_db = db(gain)
    let phase = 180 / pi * cph(gain)
    meas ac crossing when gain_db=0 fall=1
    meas ac phase_at find phase at=crossing
    let margin = 180 + phase_at
    let crossing_mhz = crossing / 1e6
    let voltage_margin = {$voltage_plot}.tv_margin
    echo "filt $level: $figure loop through $drive crosses at $&crossing_mhz MHz with $&margin deg (voltage injection alone $&voltage_margin deg)"
    alter $current ac = 0
    if margin < const.$figure
      let const.$figure = margin
    end
    setplot const
    destroy all
    let k = k + 1
  end
end
let ota_pm_deg = const.ota
echo "ota_pm_deg = $&ota_pm_deg"
echo "buffer_pm_deg = $&const.buffer"
echo "replica_pm_deg = $&const.replica"
echo "dump_pm_deg = $&const.dump"
.endc
.end
