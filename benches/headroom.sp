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
xladder T64 T0 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 0 ladder
xfolders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ F0P F0N F1P F1N F2P F2N F3P F3N VBN vdd 0 folders
xinterp F0P F0N F1P F1N F2P F2N F3P F3N
+ F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N
+ F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N 0 interp

.control
set num_threads=1
save VIN

* List every conducting folder device
* The gate capacitor and the VSS-gated balance dummies carry no current and are left out.
* VDSAT is the PSP model's own vdss at the operating point. The probes name schematic
* instances, so this bench reads the schematic netlist.
set nmos = ( )
set nmos = ( $nmos xcasref xcasdiode xf0k0in xf0k0ref xf0k0tc xf0k0tb xf0k1in xf0k1ref xf0k1tc xf0k1tb xf0k2in xf0k2ref )
set nmos = ( $nmos xf0k2tc xf0k2tb xf0k3in xf0k3ref xf0k3tc xf0k3tb xf0k4in xf0k4ref xf0k4tc xf0k4tb xf0loin xf0loref )
set nmos = ( $nmos xf0lotc xf0lotb xf0hiin xf0hiref xf0hitc xf0hitb xf1k0in xf1k0ref xf1k0tc xf1k0tb xf1k1in xf1k1ref )
set nmos = ( $nmos xf1k1tc xf1k1tb xf1k2in xf1k2ref xf1k2tc xf1k2tb xf1k3in xf1k3ref xf1k3tc xf1k3tb xf1loin xf1loref )
set nmos = ( $nmos xf1lotc xf1lotb xf1hiin xf1hiref xf1hitc xf1hitb xf1balance xf1baltc xf1baltb xf2k0in xf2k0ref xf2k0tc )
set nmos = ( $nmos xf2k0tb xf2k1in xf2k1ref xf2k1tc xf2k1tb xf2k2in xf2k2ref xf2k2tc xf2k2tb xf2k3in xf2k3ref xf2k3tc )
set nmos = ( $nmos xf2k3tb xf2loin xf2loref xf2lotc xf2lotb xf2hiin xf2hiref xf2hitc xf2hitb xf2balance xf2baltc xf2baltb )
set nmos = ( $nmos xf3k0in xf3k0ref xf3k0tc xf3k0tb xf3k1in xf3k1ref xf3k1tc xf3k1tb xf3k2in xf3k2ref xf3k2tc xf3k2tb )
set nmos = ( $nmos xf3k3in xf3k3ref xf3k3tc xf3k3tb xf3loin xf3loref xf3lotc xf3lotb xf3hiin xf3hiref xf3hitc xf3hitb )
set nmos = ( $nmos xf3balance xf3baltc xf3baltb )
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
