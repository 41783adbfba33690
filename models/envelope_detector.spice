* envelope_detector, the Verilog-A model
* The including deck loads build/models/envelope_detector.osdi and takes one
* corner's section of models/envelope_detector_params.inc with .lib.
.model envelope_detector_core envelope_detector
+ supply_middle={model_supply_middle}
+ detector_current={model_detector_current} detector_tc1={model_detector_tc1}
+ detector_tc2={model_detector_tc2} detector_supply={model_detector_supply}
+ total_current={model_total_current} total_tc1={model_total_tc1}
+ total_tc2={model_total_tc2} total_supply={model_total_supply}
+ gate_level={model_gate_level} gate_tc1={model_gate_tc1}
+ gate_tc2={model_gate_tc2} gate_supply={model_gate_supply}
+ env_level={model_env_level} env_tc1={model_env_tc1}
+ env_tc2={model_env_tc2} env_supply={model_env_supply}
+ slope={model_slope} slope_tc1={model_slope_tc1}
+ detect_cap={model_detect_cap} gate_cap={model_gate_cap}
+ bias_resistance={model_bias_resistance}
+ post_resistance={model_post_resistance} post_cap={model_post_cap}
+ replica_resistance={model_replica_resistance} replica_cap={model_replica_cap}

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
Ncore vdd vdd_det vss rf_in env env_ref envelope_detector_core
.ends envelope_detector
