Voter truth table
* The kit's MOS devices are subcircuits, so ngspice needs the CDL devices as X instances.
* Convert the CDL into a run folder that holds the kit's .spiceinit, and run there with PDK and PDK_ROOT set:
*   sed 's/^M/X/' cells/livote_maj3_x1.cdl > RUN/maj3_x1.sp
*   sed 's/^M/X/' cells/livote_maj3n_x1.cdl > RUN/maj3n_x1.sp
*   cp tests/cases/maj3_truth.sp RUN/ && cd RUN && ngspice -b maj3_truth.sp

.lib cornerMOSlv.lib mos_tt
.temp 25
.include maj3_x1.sp
.include maj3n_x1.sp

* supply and inputs
VDD vdd 0 1.2
VA a 0 0
VB b 0 0
VC c 0 0

* both voters on the same inputs
XAOI yaoi a b c vdd 0 livote_maj3_x1
XNAND ynand a b c vdd 0 livote_maj3n_x1

.control
set num_threads=1
let errors = 0

* walk every input state
foreach va 0 1.2
  foreach vb 0 1.2
    foreach vc 0 1.2
      alter VA dc = $va
      alter VB dc = $vb
      alter VC dc = $vc
      op

      * compare both outputs with the majority
      let expect = ($va + $vb + $vc) gt 1.8
      let got_aoi = v(yaoi) gt 0.6
      let got_nand = v(ynand) gt 0.6
      if (got_aoi ne expect) or (got_nand ne expect)
        let errors = errors + 1
      end
      echo "A=$va B=$vb C=$vc  livote_maj3_x1 Y=$&v(yaoi) V  livote_maj3n_x1 Y=$&v(ynand) V  majority=$&expect"
    end
  end
end

echo "truth table errors = $&errors"
.endc
.end
