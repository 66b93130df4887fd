* surslice comparator input noise, an estimate from .noise
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise of one comparator's input stage
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the StrongARM is frozen in its
* integration phase: CLK high, the integrating nodes held near 1.2 V by
* noiseless loads, inputs at the lowest tap (V25 at 250 mV swing). The
* density is integrated up to 1/(2 T), the equivalent noise bandwidth of an
* integration window T of 0.4 ns, which is 1.25 GHz. The comparator and its
* trim are the schematic's, because the drawn core is extracted as one block.
.include $ROOT/spice/surslice_comparator.spice
.include $ROOT/spice/surslice_trim.spice
.options sparse

* supplies and bias
VDD  VDD  0 {vdd}
VSS  VSS  0 0
VFL  VFL  0 0.8
XBIAS VDD VSS NB PB NBL NC VFL surslice_bias

* inputs at the V25 tap
VREF REF  0 0.8625
VINP INP  0 0.8625 ac 1

* comparator in the evaluation phase with its trim at code 16, lengths as
* XTRMLO of the core
VCLK CLK  0 {vdd}
XCMP VDD VSS INP REF CLK NC Q QB DINP DREF surslice_comparator
XTRM VDD VSS DINP DREF VDD VSS VSS VSS VSS VSS VDD VDD VDD VDD VSS surslice_trim lunit=0.46 lcal=0.25

* integration-phase loads, noiseless so that only the comparator counts
VLD  LD   0 1.45
RLP  LD   DINP 3.3k noisy=0
RLR  LD   DREF 3.3k noisy=0

.control
set num_threads=1
op
let vd = v(dinp)
if vd < 0.9
  echo "error: integrating node at $&vd V, not in the integration phase"
  quit 1
end
noise v(dinp,dref) vinp dec 20 1meg 1.25g
setplot noise2
let comparator_uv = inoise_total * 1e6
print comparator_uv
echo "note: comparator_uv is an estimate from .noise, not a transient figure"
.endc
.end
