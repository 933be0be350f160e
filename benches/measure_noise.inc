* Integrated input noise
* Expects, in the current plot, the vectors freq_NAME (Hz) and density_NAME (V^2/Hz)
* for every NAME in the list noise_figures, and prints NAME_uvrms for each.
.control

* Integrate by trapezoids over the analysis points. ngspice's own inoise_total reads 12%
* high on the loop filter's steep gain at 20 points a decade and turns to nan on some fine grids.
foreach name $noise_figures
  unlet {$name}_uvrms
  let points = length(freq_{$name})
  let {$name}_uvrms = 1e6*sqrt(mean((density_{$name}[0,points-2]+density_{$name}[1,points-1])*(freq_{$name}[1,points-1]-freq_{$name}[0,points-2]))*(points-1)/2)
  print {$name}_uvrms
end
.endc
