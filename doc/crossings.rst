Corner crossings
================

This file is written by `make crossings` (scripts/crossings.tcl) from its own runs. Each bench runs once a crossing through `signoff sim` with no mismatch samples, and signoff judges the specification's rows at every crossing, whatever corners the rows name. The trim, tuning and detector_trip benches run at all five crossings, the macro bench at slow_hot and fast_hot_low. The schematic view simulates every leaf as a schematic, with the wiring estimates that spice/core.spice held at its commit. The extracted view takes the drawn leaves' extracted netlists, as signoff/joilc.toml gives them.

.. csv-table::
   :header: "crossing", "process", "supply", "temperature", "res and cap"

   "slow_hot", "ss", "1.62 V", "85 C", "high"
   "fast_hot_low", "ff", "1.62 V", "85 C", "low"
   "fast_cold_high", "ff", "1.98 V", "-40 C", "low"
   "slow_passives_low", "ss", "1.62 V", "-40 C", "low"
   "fast_passives_high", "ff", "1.98 V", "85 C", "high"

Schematic
---------

Run at commit 7dcd75a with uncommitted changes (the schematic of the drawn leaves with their estimated wiring, fixed MIM of 2 x 2 units of 19.75 um).

Each row's figure at each crossing, and signoff's verdict over the crossings where it ran:

.. csv-table::
   :header: "row", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high", "verdict"

   "frequency", "2.44915 GHz", "2.44397 GHz", "2.4299 GHz", "2.44924 GHz", "2.45074 GHz", "met on the schematic"
   "margin", "1.90507", "1.75995", "2.30064", "2.09836", "1.80202", "met on the schematic"
   "amplitude", "0.839355 V", "0.822258 V", "0.738272 V", "0.759445 V", "0.796501 V", "met on the schematic"
   "mismatch_margin", "1.90507", "1.75995", "2.30064", "2.09836", "1.80202", "met on the schematic"
   "detector_trip", "-0.017483 mV", "0.00491038 mV", "0.0140131 mV", "0.0138258 mV", "-0.0205514 mV", "met on the schematic"
   "detector_ripple", "0.182279 mV", "0.319327 mV", "0.494715 mV", "0.460416 mV", "0.196725 mV", "met on the schematic"
   "function_tt", "0.839185 V", "0.822312 V", "not run", "not run", "not run", "met on the schematic"
   "function", "0.839185 V", "0.822312 V", "not run", "not run", "not run", "met on the schematic"
   "startup_time", "10.319 ns", "9.697 ns", "not run", "not run", "not run", "met on the schematic"
   "supply_current", "2.48973 mA", "2.74032 mA", "not run", "not run", "not run", "met on the schematic"
   "production_frequency", "2.44858 GHz", "2.44529 GHz", "not run", "not run", "not run", "met on the schematic"


Figures of tuning:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "noise_a_rthz", "8.02808e-12", "8.0342e-12", "6.50169e-12", "6.48003e-12", "8.05023e-12"
   "start_mv", "1.120509", "1.379776", "1.382646", "1.377397", "1.123413"
   "swing_1ns_mv", "2.358972", "4.043267", "9.639366", "6.849934", "2.200398"
   "f_code0_ghz", "2.47901", "2.76259", "2.7739", "2.7703", "2.48079"
   "vpp_code0", "0.925524", "1.14918", "1.19604", "1.2184", "0.920236"
   "runs_code0", "1", "1", "1", "1", "1"
   "f_code1_ghz", "2.44915", "2.7319", "2.74292", "2.73946", "2.45074"
   "vpp_code1", "0.879845", "1.10441", "1.16495", "1.17545", "0.880711"
   "runs_code1", "1", "1", "1", "1", "1"
   "f_code2_ghz", "2.41967", "2.70117", "2.71194", "2.70871", "2.42104"
   "vpp_code2", "0.837504", "1.05922", "1.12777", "1.13459", "0.839833"
   "runs_code2", "1", "1", "1", "1", "1"
   "f_code3_ghz", "2.39186", "2.67255", "2.68294", "2.67971", "2.39312"
   "vpp_code3", "0.797958", "1.02042", "1.10037", "1.09514", "0.806106"
   "runs_code3", "1", "1", "1", "1", "1"
   "f_code4_ghz", "2.36328", "2.64295", "2.65287", "2.64946", "2.36474"
   "vpp_code4", "0.761015", "0.980613", "1.0649", "1.05876", "0.769437"
   "runs_code4", "1", "1", "1", "1", "1"
   "f_code5_ghz", "2.33773", "2.61602", "2.62574", "2.62281", "2.33874"
   "vpp_code5", "0.727296", "0.944283", "1.03688", "1.02386", "0.737682"
   "runs_code5", "1", "1", "1", "1", "1"
   "f_code6_ghz", "2.31222", "2.5892", "2.59848", "2.59585", "2.31294"
   "vpp_code6", "0.695403", "0.911094", "1.00822", "0.992402", "0.706991"
   "runs_code6", "1", "1", "1", "1", "1"
   "f_code7_ghz", "2.28796", "2.56397", "2.57301", "2.57036", "2.28864"
   "vpp_code7", "0.665889", "0.882484", "0.987269", "0.963072", "0.681292"
   "runs_code7", "1", "1", "1", "1", "1"
   "f_code8_ghz", "2.2603", "2.53614", "2.54518", "2.54088", "2.26267"
   "vpp_code8", "0.633121", "0.85032", "0.957308", "0.933236", "0.650514"
   "runs_code8", "1", "1", "1", "1", "1"
   "f_code9_ghz", "2.23912", "2.51313", "2.52165", "2.51854", "2.24027"
   "vpp_code9", "0.610149", "0.822549", "0.932188", "0.907932", "0.624303"
   "runs_code9", "1", "1", "1", "1", "1"
   "f_code10_ghz", "2.21712", "2.48951", "2.49738", "2.49532", "2.21764"
   "vpp_code10", "0.584804", "0.795345", "0.908199", "0.883422", "0.598083"
   "runs_code10", "1", "1", "1", "1", "1"
   "f_code11_ghz", "2.19592", "2.46716", "2.47485", "2.4728", "2.19626"
   "vpp_code11", "0.560054", "0.772394", "0.891839", "0.859978", "0.576462"
   "runs_code11", "1", "1", "1", "1", "1"
   "f_code12_ghz", "2.17398", "2.44397", "2.45128", "2.44924", "2.17434"
   "vpp_code12", "0.535977", "0.748485", "0.868687", "0.838135", "0.551955"
   "runs_code12", "1", "1", "1", "1", "1"
   "f_code13_ghz", "2.15406", "2.42277", "2.4299", "2.42816", "2.15413"
   "vpp_code13", "0.513334", "0.725639", "0.851091", "0.81695", "0.529425"
   "runs_code13", "1", "1", "1", "1", "1"
   "f_code14_ghz", "2.13406", "2.40148", "2.4083", "2.40685", "2.13393"
   "vpp_code14", "0.491062", "0.703994", "0.83226", "0.797815", "0.507096"
   "runs_code14", "0", "1", "1", "1", "1"
   "f_code15_ghz", "2.11501", "2.38141", "2.38803", "2.38663", "2.11481"
   "vpp_code15", "0.469415", "0.685009", "0.81853", "0.77923", "0.487682"
   "runs_code15", "0", "1", "1", "1", "0"
   "oscillating_codes", "14", "16", "16", "16", "15"
   "bank_best", "1", "12", "13", "12", "1"
   "f_best_ghz", "2.44915", "2.44397", "2.4299", "2.44924", "2.45074"

Figures of trim:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "threshold_vpp", "0.854443", "0.838421", "0.766127", "0.781484", "0.837216"
   "balance_gain", "0.135224", "0.141298", "0.146402", "0.140347", "0.134854"
   "bank_code", "1", "12", "13", "12", "1"
   "tail_code", "23", "26", "21", "22", "22"
   "vpp_diff", "0.839355", "0.822258", "0.738272", "0.759445", "0.796501"
   "band_f_ghz", "2.44915", "2.44397", "2.4299", "2.44924", "2.45074"
   "f_ghz", "2.44858", "2.44547", "2.42795", "2.44795", "2.44951"
   "start_mv", "1.10053", "1.09649", "1.07384", "1.09402", "1.10361"
   "swing_1ns_mv", "0.898466", "0.923528", "1.51099", "0.929135", "1.1626"
   "m", "1.90507", "1.75995", "2.30064", "2.09836", "1.80202"
   "g0_ma_v", "6.35902", "6.44787", "8.1354", "7.53964", "5.99972"
   "q", "9.73775", "8.83652", "9.25802", "9.03531", "9.74325"
   "rpd", "299.586", "272.95", "282.793", "278.311", "300.35"
   "rl", "1.5797", "1.7478", "1.64969", "1.70457", "1.58194"
   "band_cpu_s", "20.289", "21.233", "21.297", "17.962", "16.972"
   "search_cpu_s", "97.207", "98.048", "94.489", "94.597", "95.049"
   "wall_s", "118.656", "120.393", "151.536", "113.804", "113.258"

Figures of detector_trip:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "vref_balance_mv", "71.789", "74.3475", "85.6108", "83.2436", "74.2527"
   "vref_trip_mv", "71.7715", "74.3524", "85.6248", "83.2574", "74.2321"
   "trip_error_mv", "-0.017483", "0.00491038", "0.0140131", "0.0138258", "-0.0205514"
   "ripple_mv", "0.182279", "0.319327", "0.494715", "0.460416", "0.196725"
   "det_idd_ua", "215.099", "202.536", "230.57", "240.727", "206.32"

Figures of macro:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low"

   "bank_code", "1", "12"
   "tail_code", "23", "26"
   "band_f_ghz", "2.44915", "2.44397"
   "vpp_diff", "0.839185", "0.822312"
   "f_ghz", "2.44858", "2.44529"
   "idd_ma", "2.48973", "2.74032"
   "tail_ma", "2.2201", "2.48173"
   "tail_ns", "0.54", "0.396"
   "enable_low_ns", "60", "60"
   "start_mv", "0.837337", "0.81957"
   "swing_1ns_mv", "0.844563", "1.21202"
   "t90_ns", "10.319", "9.697"
   "sequence_cpu_s", "281.474", "290.836"
   "wall_s", "310.274", "319.426"

Extracted core
--------------

Run at commit a4b9d76 with uncommitted changes to a comment in signoff/joilc.toml and to documents only.

Each row's figure at each crossing, and signoff's verdict over the crossings where it ran:

.. csv-table::
   :header: "row", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high", "verdict"

   "frequency", "2.44603 GHz", "2.4499 GHz", "2.43564 GHz", "2.43336 GHz", "2.44726 GHz", "met on the schematic"
   "margin", "1.92524", "1.76211", "2.37038", "2.11357", "1.82301", "met on the schematic"
   "amplitude", "0.852149 V", "0.806868 V", "0.756281 V", "0.763077 V", "0.804962 V", "met on the schematic"
   "mismatch_margin", "1.92524", "1.76211", "2.37038", "2.11357", "1.82301", "met on the schematic"
   "detector_trip", "-0.017483 mV", "0.00491038 mV", "0.0140131 mV", "0.0138258 mV", "-0.0205514 mV", "met on the schematic"
   "detector_ripple", "0.182279 mV", "0.319327 mV", "0.494715 mV", "0.460416 mV", "0.196725 mV", "met on the schematic"
   "function_tt", "0.852038 V", "0.806932 V", "not run", "not run", "not run", "met on the schematic"
   "function", "0.852038 V", "0.806932 V", "not run", "not run", "not run", "met on the schematic"
   "startup_time", "10.329 ns", "9.681 ns", "not run", "not run", "not run", "met on the schematic"
   "supply_current", "2.49079 mA", "2.64412 mA", "not run", "not run", "not run", "met on the schematic"
   "production_frequency", "2.44588 GHz", "2.45128 GHz", "not run", "not run", "not run", "met on the schematic"


Figures of tuning:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "noise_a_rthz", "8.0225e-12", "8.02666e-12", "6.49414e-12", "6.47439e-12", "8.04322e-12"
   "start_mv", "1.118535", "1.359173", "1.361585", "1.356641", "1.121439"
   "swing_1ns_mv", "2.417509", "4.030951", "9.831091", "6.940846", "2.175425"
   "f_code0_ghz", "2.47644", "2.74051", "2.75224", "2.74907", "2.47789"
   "vpp_code0", "0.936139", "1.14375", "1.18999", "1.2142", "0.927865"
   "runs_code0", "1", "1", "1", "1", "1"
   "f_code1_ghz", "2.44603", "2.70955", "2.72105", "2.71795", "2.44726"
   "vpp_code1", "0.886906", "1.09513", "1.15738", "1.16866", "0.88564"
   "runs_code1", "1", "1", "1", "1", "1"
   "f_code2_ghz", "2.4168", "2.67971", "2.69085", "2.68799", "2.41777"
   "vpp_code2", "0.843665", "1.05053", "1.12193", "1.12773", "0.845032"
   "runs_code2", "1", "1", "1", "1", "1"
   "f_code3_ghz", "2.38934", "2.65189", "2.6628", "2.65989", "2.39023"
   "vpp_code3", "0.803448", "1.0102", "1.09449", "1.08824", "0.810619"
   "runs_code3", "1", "1", "1", "1", "1"
   "f_code4_ghz", "2.35863", "2.62037", "2.63092", "2.62764", "2.35994"
   "vpp_code4", "0.763759", "0.968537", "1.05851", "1.04948", "0.772769"
   "runs_code4", "1", "1", "1", "1", "1"
   "f_code5_ghz", "2.33323", "2.59393", "2.60413", "2.60136", "2.33399"
   "vpp_code5", "0.729265", "0.931248", "1.03042", "1.01501", "0.740171"
   "runs_code5", "1", "1", "1", "1", "1"
   "f_code6_ghz", "2.30835", "2.56835", "2.57818", "2.57566", "2.30886"
   "vpp_code6", "0.697766", "0.899531", "1.0037", "0.984102", "0.710344"
   "runs_code6", "1", "1", "1", "1", "1"
   "f_code7_ghz", "2.28483", "2.54443", "2.55398", "2.55141", "2.28527"
   "vpp_code7", "0.668876", "0.870862", "0.982867", "0.955989", "0.684872"
   "runs_code7", "1", "1", "1", "1", "1"
   "f_code8_ghz", "2.25459", "2.51376", "2.52344", "2.51934", "2.2568"
   "vpp_code8", "0.633184", "0.837106", "0.953088", "0.923485", "0.653136"
   "runs_code8", "1", "1", "1", "1", "1"
   "f_code9_ghz", "2.23439", "2.4924", "2.50144", "2.49819", "2.23536"
   "vpp_code9", "0.612004", "0.811286", "0.928948", "0.900148", "0.62816"
   "runs_code9", "1", "1", "1", "1", "1"
   "f_code10_ghz", "2.2133", "2.47011", "2.47868", "2.47644", "2.21361"
   "vpp_code10", "0.587799", "0.785892", "0.907486", "0.877694", "0.603456"
   "runs_code10", "1", "1", "1", "1", "1"
   "f_code11_ghz", "2.19354", "2.4499", "2.4583", "2.45619", "2.19366"
   "vpp_code11", "0.565275", "0.76406", "0.891456", "0.856219", "0.582959"
   "runs_code11", "1", "1", "1", "1", "1"
   "f_code12_ghz", "2.17181", "2.42754", "2.43564", "2.43336", "2.17212"
   "vpp_code12", "0.54238", "0.742036", "0.870817", "0.835266", "0.560571"
   "runs_code12", "1", "1", "1", "1", "1"
   "f_code13_ghz", "2.15297", "2.40798", "2.41584", "2.41394", "2.15297"
   "vpp_code13", "0.521089", "0.720876", "0.853753", "0.8161", "0.539358"
   "runs_code13", "1", "1", "1", "1", "1"
   "f_code14_ghz", "2.13399", "2.38829", "2.39581", "2.39423", "2.13374"
   "vpp_code14", "0.50009", "0.701321", "0.836672", "0.79768", "0.518766"
   "runs_code14", "1", "1", "1", "1", "1"
   "f_code15_ghz", "2.11638", "2.37034", "2.37773", "2.37612", "2.11611"
   "vpp_code15", "0.480556", "0.68367", "0.823704", "0.780999", "0.501089"
   "runs_code15", "0", "1", "1", "1", "1"
   "oscillating_codes", "15", "16", "16", "16", "16"
   "bank_best", "1", "11", "12", "12", "1"
   "f_best_ghz", "2.44603", "2.4499", "2.43564", "2.43336", "2.44726"

Figures of trim:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "threshold_vpp", "0.853529", "0.836577", "0.765726", "0.781026", "0.836337"
   "balance_gain", "0.133121", "0.130147", "0.146662", "0.145755", "0.136796"
   "bank_code", "1", "11", "12", "12", "1"
   "tail_code", "23", "25", "21", "22", "22"
   "vpp_diff", "0.852149", "0.806868", "0.756281", "0.763077", "0.804962"
   "band_f_ghz", "2.44603", "2.4499", "2.43564", "2.43336", "2.44726"
   "f_ghz", "2.44591", "2.4514", "2.43448", "2.433", "2.4466"
   "start_mv", "1.09581", "1.09627", "1.08091", "1.07808", "1.09718"
   "swing_1ns_mv", "0.91559", "0.945915", "1.73902", "0.913316", "1.26986"
   "m", "1.92524", "1.76211", "2.37038", "2.11357", "1.82301"
   "g0_ma_v", "6.45154", "6.38572", "8.29049", "7.66777", "6.08808"
   "q", "9.71745", "8.91844", "9.35107", "9.01231", "9.73255"
   "rpd", "298.416", "275.946", "285.916", "275.643", "299.44"
   "rl", "1.58011", "1.73466", "1.63488", "1.69686", "1.58061"
   "band_cpu_s", "25.097", "24.866", "23.643", "23.76", "24.426"
   "search_cpu_s", "115.237", "109.198", "107.021", "108.337", "112.427"
   "wall_s", "141.771", "135.624", "174.659", "133.767", "138.137"

Figures of detector_trip:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "vref_balance_mv", "71.789", "74.3475", "85.6108", "83.2436", "74.2527"
   "vref_trip_mv", "71.7715", "74.3524", "85.6248", "83.2574", "74.2321"
   "trip_error_mv", "-0.017483", "0.00491038", "0.0140131", "0.0138258", "-0.0205514"
   "ripple_mv", "0.182279", "0.319327", "0.494715", "0.460416", "0.196725"
   "det_idd_ua", "215.099", "202.536", "230.57", "240.727", "206.32"

Figures of macro:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low"

   "bank_code", "1", "11"
   "tail_code", "23", "25"
   "band_f_ghz", "2.44603", "2.4499"
   "vpp_diff", "0.852038", "0.806932"
   "f_ghz", "2.44588", "2.45128"
   "idd_ma", "2.49079", "2.64412"
   "tail_ma", "2.2222", "2.3875"
   "tail_ns", "0.554", "0.404"
   "enable_low_ns", "60", "60"
   "start_mv", "0.805496", "0.792586"
   "swing_1ns_mv", "0.705054", "1.06085"
   "t90_ns", "10.329", "9.681"
   "sequence_cpu_s", "332.668", "338.555"
   "wall_s", "368.668", "374.416"

