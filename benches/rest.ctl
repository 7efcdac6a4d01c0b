* Analysis at rest
* Every analysis takes its own operating point, and one that falls back to ngspice's
* transient leaves the pseudo-resistor nodes near 0 V, so its figures would be void.
* The deck names the analysis as the alias measured_analysis. After it runs, the operating point that it
* used is read back from stage 2's input device, whose gate sits on a node that only a
* pseudo-resistor holds, and the analysis runs again with another gmin stepping factor
* until that node is at rest. The factor that settled the deck's operating point comes first,
* because a transient that starts from a transient fallback can stop on too small a timestep.
* A run that never comes to rest stops with an error.
* A deck that skips the settle step starts from the usual factor of 3.
if $?settled_factor
else
  set settled_factor = 3
end
set rested = 0
foreach factor $settled_factor 3 10 2 5 7 1.5 4 20
  if $rested eq 0
    option gminfactor = $factor
    measured_analysis
    let rest_level = @n.{$stage2}.xota.xm2.nsg13_lv_nmos[vgs] + @n.{$stage2}.xota.xm2.nsg13_lv_nmos[vsb]
    if rest_level > 0.2
      set rested = 1
    end
  end
end
if $rested eq 0
  echo "Error: no analysis at rest"
  quit 1
end
