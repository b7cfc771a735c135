* Folder headroom at the top of the range

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source T64 2
rrefn refn_source T0 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* Input through 75 ohm
vin vin_source 0 1.025
rin vin_source VIN 75

* Core
xbias ibias VBN vdd 0 bias
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

.control
set num_threads=1
save VIN

* List every conducting folder device
* The gate capacitor carries no current and is left out.
* VDSAT is the PSP model's own vdss at the operating point. The probes name schematic
* instances, so this bench reads the schematic netlist.
set nmos = ( )
set nmos = ( $nmos xcasref xcasdiode xf0b2in xf0b2ref xf0b2tc xf0b2tb xf0b1in xf0b1ref xf0b1tc xf0b1tb xf0k0in xf0k0ref )
set nmos = ( $nmos xf0k0tc xf0k0tb xf0k1in xf0k1ref xf0k1tc xf0k1tb xf0k2in xf0k2ref xf0k2tc xf0k2tb xf0k3in xf0k3ref )
set nmos = ( $nmos xf0k3tc xf0k3tb xf0k4in xf0k4ref xf0k4tc xf0k4tb xf0a1in xf0a1ref xf0a1tc xf0a1tb xf0a2in xf0a2ref )
set nmos = ( $nmos xf0a2tc xf0a2tb xf1b3in xf1b3ref xf1b3tc xf1b3tb xf1b2in xf1b2ref xf1b2tc xf1b2tb xf1b1in xf1b1ref )
set nmos = ( $nmos xf1b1tc xf1b1tb xf1k0in xf1k0ref xf1k0tc xf1k0tb xf1k1in xf1k1ref xf1k1tc xf1k1tb xf1k2in xf1k2ref )
set nmos = ( $nmos xf1k2tc xf1k2tb xf1k3in xf1k3ref xf1k3tc xf1k3tb xf1a1in xf1a1ref xf1a1tc xf1a1tb xf1a2in xf1a2ref )
set nmos = ( $nmos xf1a2tc xf1a2tb xf2b3in xf2b3ref xf2b3tc xf2b3tb xf2b2in xf2b2ref xf2b2tc xf2b2tb xf2b1in xf2b1ref )
set nmos = ( $nmos xf2b1tc xf2b1tb xf2k0in xf2k0ref xf2k0tc xf2k0tb xf2k1in xf2k1ref xf2k1tc xf2k1tb xf2k2in xf2k2ref )
set nmos = ( $nmos xf2k2tc xf2k2tb xf2k3in xf2k3ref xf2k3tc xf2k3tb xf2a1in xf2a1ref xf2a1tc xf2a1tb xf2a2in xf2a2ref )
set nmos = ( $nmos xf2a2tc xf2a2tb xf3b3in xf3b3ref xf3b3tc xf3b3tb xf3b2in xf3b2ref xf3b2tc xf3b2tb xf3b1in xf3b1ref )
set nmos = ( $nmos xf3b1tc xf3b1tb xf3k0in xf3k0ref xf3k0tc xf3k0tb xf3k1in xf3k1ref xf3k1tc xf3k1tb xf3k2in xf3k2ref )
set nmos = ( $nmos xf3k2tc xf3k2tb xf3k3in xf3k3ref xf3k3tc xf3k3tb xf3a1in xf3a1ref xf3a1tc xf3a1tb xf3a2in xf3a2ref )
set nmos = ( $nmos xf3a2tc xf3a2tb )
set pmos = ( xcasmirror xcassource )

let least = 10
foreach level 1.025 1.05
  alter vin dc=$level
  op

  * Take VDS - VDSAT of each device
  foreach device $nmos
    let margin = @n.xfolders.{$device}.nsg13_lv_nmos[vds] - @n.xfolders.{$device}.nsg13_lv_nmos[vdss]
    if margin < least
      let least = margin
      set worst = "$device at VIN = $level"
    end
  end
  foreach device $pmos
    let margin = abs(@n.xfolders.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xfolders.{$device}.nsg13_lv_pmos[vdss])
    if margin < least
      let least = margin
      set worst = "$device at VIN = $level"
    end
  end
end

let min_margin_mv = least * 1e3
echo "least margin at $worst"
echo "min_margin_mv = $&min_margin_mv"
.endc
.end
