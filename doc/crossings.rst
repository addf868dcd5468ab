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

Run at commit 4f0f763.

Each row's figure at each crossing, and signoff's verdict over the crossings where it ran:

.. csv-table::
   :header: "row", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high", "verdict"

   "frequency", "2.44406 GHz", "2.43111 GHz", "2.4351 GHz", "2.46348 GHz", "2.44066 GHz", "met on the schematic"
   "margin", "1.86076", "1.75187", "2.31741", "2.09857", "1.77558", "met on the schematic"
   "amplitude", "0.835092 V", "0.831494 V", "0.748866 V", "0.762234 V", "0.806218 V", "met on the schematic"
   "mismatch_margin", "1.86076", "1.75187", "2.31741", "2.09857", "1.77558", "met on the schematic"
   "detector_trip", "-0.017483 mV", "0.00491038 mV", "0.0140131 mV", "0.0138258 mV", "-0.0205514 mV", "met on the schematic"
   "detector_ripple", "0.182279 mV", "0.319327 mV", "0.494715 mV", "0.460416 mV", "0.196725 mV", "met on the schematic"
   "fine_overlap", "1.9512", "2.98601", "3.1788", "2.54371", "2.65001", "met on the schematic"
   "amplitude_vtune", "0.868774 V", "0.863216 V", "0.780019 V", "0.780839 V", "0.866817 V", "met on the schematic"
   "margin_vtune", "1.92124", "1.80416", "2.39994", "2.14217", "1.87809", "met on the schematic"
   "tail_headroom", "5.0", "3.0", "9.0", "8.0", "6.0", "met on the schematic"
   "function_tt", "0.835551 V", "0.830888 V", "not run", "not run", "not run", "met on the schematic"
   "function", "0.835551 V", "0.830888 V", "not run", "not run", "not run", "met on the schematic"
   "startup_time", "9.11 ns", "9.119 ns", "not run", "not run", "not run", "met on the schematic"
   "supply_current", "2.78565 mA", "2.94004 mA", "not run", "not run", "not run", "met on the schematic"
   "production_frequency", "2.44588 GHz", "2.43309 GHz", "not run", "not run", "not run", "met on the schematic"


Figures of tuning:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "noise_a_rthz", "8.18008e-12", "8.15003e-12", "6.58939e-12", "6.55718e-12", "8.26122e-12"
   "start_mv", "1.224015", "1.444304", "1.448085", "1.486826", "1.192368"
   "swing_1ns_mv", "3.186925", "4.374789", "10.68003", "8.129837", "2.759678"
   "f_code0_ghz", "2.60646", "2.83824", "2.84631", "2.89166", "2.56803"
   "vpp_code0", "0.974067", "1.13903", "1.1873", "1.26058", "0.916615"
   "runs_code0", "1", "1", "1", "1", "1"
   "f_code1_ghz", "2.57185", "2.80509", "2.81298", "2.85657", "2.53495"
   "vpp_code1", "0.923794", "1.09541", "1.15702", "1.21306", "0.878133"
   "runs_code1", "1", "1", "1", "1", "1"
   "f_code2_ghz", "2.53791", "2.77212", "2.77967", "2.82179", "2.50238"
   "vpp_code2", "0.877902", "1.05173", "1.12131", "1.1705", "0.838198"
   "runs_code2", "1", "1", "1", "1", "1"
   "f_code3_ghz", "2.50589", "2.74127", "2.74857", "2.78905", "2.47173"
   "vpp_code3", "0.834563", "1.01351", "1.0949", "1.12845", "0.805249"
   "runs_code3", "1", "1", "1", "1", "1"
   "f_code4_ghz", "2.4731", "2.70955", "2.71647", "2.7552", "2.44066"
   "vpp_code4", "0.795133", "0.974714", "1.06019", "1.09045", "0.769179"
   "runs_code4", "1", "1", "1", "1", "1"
   "f_code5_ghz", "2.44406", "2.68071", "2.68749", "2.72509", "2.41231"
   "vpp_code5", "0.759513", "0.939352", "1.03339", "1.05308", "0.738263"
   "runs_code5", "1", "1", "1", "1", "1"
   "f_code6_ghz", "2.41502", "2.65203", "2.65841", "2.69495", "2.38419"
   "vpp_code6", "0.725781", "0.906892", "1.00567", "1.01998", "0.708095"
   "runs_code6", "1", "1", "1", "1", "1"
   "f_code7_ghz", "2.38758", "2.62519", "2.63127", "2.66656", "2.35774"
   "vpp_code7", "0.694833", "0.879094", "0.984913", "0.989111", "0.6829"
   "runs_code7", "1", "1", "1", "1", "1"
   "f_code8_ghz", "2.35635", "2.59541", "2.60173", "2.63369", "2.32954"
   "vpp_code8", "0.661147", "0.847581", "0.9565", "0.95795", "0.65288"
   "runs_code8", "1", "1", "1", "1", "1"
   "f_code9_ghz", "2.33244", "2.57099", "2.57656", "2.60892", "2.30526"
   "vpp_code9", "0.637067", "0.820821", "0.931493", "0.931891", "0.627233"
   "runs_code9", "1", "1", "1", "1", "1"
   "f_code10_ghz", "2.30768", "2.54576", "2.55099", "2.58311", "2.28081"
   "vpp_code10", "0.610852", "0.793819", "0.908404", "0.90664", "0.601463"
   "runs_code10", "1", "1", "1", "1", "1"
   "f_code11_ghz", "2.28391", "2.52207", "2.52698", "2.55833", "2.25769"
   "vpp_code11", "0.585718", "0.771354", "0.892279", "0.881943", "0.580431"
   "runs_code11", "1", "1", "1", "1", "1"
   "f_code12_ghz", "2.25933", "2.49747", "2.50191", "2.53232", "2.23401"
   "vpp_code12", "0.561301", "0.74812", "0.869337", "0.859204", "0.556346"
   "runs_code12", "1", "1", "1", "1", "1"
   "f_code13_ghz", "2.23716", "2.47494", "2.47945", "2.50906", "2.21222"
   "vpp_code13", "0.538307", "0.725352", "0.852626", "0.836776", "0.534172"
   "runs_code13", "1", "1", "1", "1", "1"
   "f_code14_ghz", "2.21484", "2.45236", "2.45655", "2.48565", "2.19048"
   "vpp_code14", "0.515814", "0.704547", "0.833822", "0.817402", "0.512454"
   "runs_code14", "1", "1", "1", "1", "1"
   "f_code15_ghz", "2.19366", "2.43111", "2.4351", "2.46348", "2.16993"
   "vpp_code15", "0.49425", "0.686058", "0.82043", "0.798341", "0.493492"
   "runs_code15", "0", "1", "1", "1", "0"
   "oscillating_codes", "15", "16", "16", "16", "15"
   "bank_best", "5", "15", "15", "15", "4"
   "f_best_ghz", "2.44406", "2.43111", "2.4351", "2.46348", "2.44066"
   "f_low_code0_ghz", "2.56545", "2.79325", "2.80036", "2.84252", "2.52804"
   "f_low_code1_ghz", "2.53251", "2.76159", "2.76863", "2.80919", "2.49635"
   "f_low_code2_ghz", "2.50013", "2.73008", "2.73676", "2.77608", "2.46518"
   "f_low_code3_ghz", "2.46953", "2.70059", "2.70709", "2.74488", "2.43591"
   "f_low_code4_ghz", "2.43822", "2.67019", "2.6763", "2.7126", "2.40616"
   "f_low_code5_ghz", "2.41034", "2.64264", "2.64848", "2.68388", "2.37891"
   "f_low_code6_ghz", "2.38248", "2.61506", "2.62068", "2.65506", "2.35189"
   "f_low_code7_ghz", "2.35605", "2.58923", "2.59461", "2.62791", "2.32645"
   "f_low_code8_ghz", "2.3261", "2.56059", "2.56624", "2.59653", "2.29938"
   "f_low_code9_ghz", "2.30309", "2.53714", "2.54204", "2.57278", "2.27604"
   "f_low_code10_ghz", "2.27928", "2.51291", "2.5175", "2.54793", "2.2524"
   "f_low_code11_ghz", "2.25632", "2.48992", "2.49451", "2.52414", "2.23008"
   "f_low_code12_ghz", "2.23262", "2.46624", "2.47029", "2.49909", "2.20721"
   "f_low_code13_ghz", "2.21117", "2.44454", "2.44849", "2.47687", "2.18615"
   "f_low_code14_ghz", "2.18967", "2.42274", "2.42642", "2.45432", "2.16518"
   "f_low_code15_ghz", "2.16917", "2.40223", "2.40573", "2.43294", "2.14523"
   "f_high_code0_ghz", "2.64025", "2.8969", "2.91322", "2.93268", "2.62415"
   "f_high_code1_ghz", "2.60444", "2.8618", "2.87757", "2.89628", "2.58883"
   "f_high_code2_ghz", "2.56918", "2.82674", "2.842", "2.86013", "2.55405"
   "f_high_code3_ghz", "2.53611", "2.79415", "2.80887", "2.82618", "2.52153"
   "f_high_code4_ghz", "2.50219", "2.76068", "2.77458", "2.791", "2.48849"
   "f_high_code5_ghz", "2.47216", "2.73023", "2.74367", "2.75984", "2.45845"
   "f_high_code6_ghz", "2.44212", "2.69989", "2.71282", "2.72862", "2.42869"
   "f_high_code7_ghz", "2.41374", "2.67155", "2.68392", "2.69916", "2.4007"
   "f_high_code8_ghz", "2.38166", "2.64026", "2.65259", "2.66525", "2.37096"
   "f_high_code9_ghz", "2.35693", "2.61455", "2.62591", "2.63953", "2.34538"
   "f_high_code10_ghz", "2.33146", "2.58803", "2.59889", "2.61288", "2.31962"
   "f_high_code11_ghz", "2.30691", "2.56315", "2.57351", "2.58712", "2.29526"
   "f_high_code12_ghz", "2.28159", "2.5373", "2.54706", "2.56029", "2.27038"
   "f_high_code13_ghz", "2.25874", "2.5137", "2.52325", "2.53637", "2.24749"
   "f_high_code14_ghz", "2.23586", "2.49016", "2.49922", "2.51209", "2.22472"
   "f_high_code15_ghz", "2.21405", "2.46786", "2.47657", "2.48933", "2.2032"
   "fine_range_code13_mhz", "none", "69.1602", "74.7555", "none", "none"
   "overlap_code13", "none", "3.06312", "3.26418", "none", "none"
   "trim_position_code13", "none", "0.439584", "0.414172", "none", "none"
   "fine_range_code14_mhz", "none", "67.4191", "72.8001", "none", "none"
   "overlap_code14", "none", "2.98601", "3.1788", "none", "none"
   "trim_position_code14", "none", "0.439313", "0.413886", "none", "none"
   "fine_range_code15_mhz", "none", "65.6269", "70.8399", "56.385", "none"
   "overlap_code15", "none", "3.08769", "3.30328", "2.54371", "none"
   "trim_position_code15", "none", "0.440051", "0.414722", "0.541578", "none"
   "overlap_bands", "3", "3", "3", "1", "3"
   "fine_overlap", "1.9512", "2.98601", "3.1788", "2.54371", "2.65001"
   "trim_position_low", "0.545327", "0.439313", "0.413886", "0.541578", "0.4184"
   "trim_position_high", "0.545585", "0.440051", "0.414722", "0.541578", "0.41991"
   "vtune_excursion_low_pct", "-4.91782", "-3.19559", "-2.83206", "-2.78258", "-5.1656"
   "vtune_excursion_high_pct", "4.35897", "4.38751", "4.32569", "2.42966", "7.96732"
   "fine_range_code4_mhz", "63.9679", "none", "none", "none", "82.331"
   "overlap_code4", "1.9512", "none", "none", "none", "2.65001"
   "trim_position_code4", "0.545327", "none", "none", "none", "0.41906"
   "fine_range_code5_mhz", "61.8218", "none", "none", "none", "79.5388"
   "overlap_code5", "2.1286", "none", "none", "none", "2.8057"
   "trim_position_code5", "0.545536", "none", "none", "none", "0.41991"
   "fine_range_code6_mhz", "59.6377", "none", "none", "none", "none"
   "overlap_code6", "2.05363", "none", "none", "none", "none"
   "trim_position_code6", "0.545585", "none", "none", "none", "none"
   "fine_range_code3_mhz", "none", "none", "none", "none", "85.6223"
   "overlap_code3", "none", "none", "none", "none", "2.75595"
   "trim_position_code3", "none", "none", "none", "none", "0.4184"

Figures of trim:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "threshold_vpp", "0.85567", "0.83988", "0.767043", "0.782645", "0.838968"
   "balance_gain", "0.130406", "0.13261", "0.137319", "0.129293", "0.131673"
   "bank_code", "5", "15", "15", "15", "4"
   "tail_code", "26", "28", "22", "23", "25"
   "vpp_diff", "0.835092", "0.831494", "0.748866", "0.762234", "0.806218"
   "band_f_ghz", "2.44361", "2.43068", "2.4347", "2.46301", "2.4402"
   "start_mv", "1.0922", "1.07622", "1.07759", "1.10229", "1.08804"
   "swing_1ns_mv", "0.79671", "0.887926", "1.44607", "0.883155", "1.07007"
   "m", "1.86076", "1.75187", "2.31741", "2.09857", "1.77558"
   "g0_ma_v", "6.89648", "6.75724", "8.38442", "7.74909", "6.52359"
   "q", "8.73779", "8.41236", "9.00477", "8.7191", "8.81801"
   "rpd", "269.814", "259.258", "276.394", "270.815", "272.178"
   "rl", "1.76698", "1.83175", "1.70433", "1.78115", "1.75018"
   "vpp_vtune", "0.868774", "0.863216", "0.780019", "0.780839", "0.866817"
   "m_vtune", "1.92124", "1.80416", "2.39994", "2.14217", "1.87809"
   "m_low", "1.79414", "1.71254", "2.26055", "2.04971", "1.70677"
   "q_low", "8.53382", "8.32072", "8.88877", "8.61788", "8.59138"
   "rpd_low", "260.153", "253.438", "269.613", "264.51", "261.63"
   "m_mid", "1.86076", "1.75187", "2.31741", "2.09857", "1.77558"
   "q_mid", "8.73779", "8.41236", "9.00477", "8.7191", "8.81801"
   "rpd_mid", "269.814", "259.258", "276.394", "270.815", "272.178"
   "m_high", "1.92124", "1.80416", "2.39994", "2.14217", "1.87809"
   "q_high", "8.92627", "8.53988", "9.17966", "8.81206", "9.16428"
   "rpd_high", "278.583", "266.996", "286.238", "276.442", "287.892"
   "vpp_low", "0.796307", "0.807727", "0.728171", "0.740893", "0.766646"
   "settled_low", "0.998899", "0.999404", "0.999913", "0.999881", "0.998997"
   "f_low_ghz", "2.41129", "2.40378", "2.40396", "2.43159", "2.40617"
   "vpp_mid", "0.835092", "0.831494", "0.748866", "0.762234", "0.806218"
   "settled_mid", "0.999036", "0.999536", "0.999899", "0.999922", "0.999031"
   "f_mid_ghz", "2.44512", "2.43267", "2.43351", "2.46214", "2.44074"
   "vpp_high", "0.868774", "0.863216", "0.780019", "0.780839", "0.866817"
   "settled_high", "0.999017", "0.999333", "0.999906", "0.999952", "0.998939"
   "f_high_ghz", "2.47303", "2.46934", "2.47465", "2.48779", "2.48855"
   "tail_headroom", "5", "3", "9", "8", "6"
   "band_cpu_s", "9.531", "7.609", "13.475", "7.56", "9.416"
   "search_cpu_s", "62.557", "56.392", "61.075", "64.024", "63.176"
   "iv_ac_cpu_s", "1.543", "1.345", "100.321", "1.532", "1.395"
   "ends_cpu_s", "12.664", "12.859", "12.839", "12.973", "13.389"
   "wall_s", "86.48", "78.375", "187.9", "86.319", "87.62"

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

   "bank_code", "5", "15"
   "tail_code", "26", "28"
   "band_f_ghz", "2.44361", "2.43068"
   "vpp_diff", "0.835551", "0.830888"
   "f_ghz", "2.44588", "2.43309"
   "idd_ma", "2.78565", "2.94004"
   "tail_ma", "2.50935", "2.6722"
   "tail_ns", "0.519", "0.379"
   "enable_low_ns", "60", "60"
   "start_mv", "0.859333", "0.848169"
   "swing_1ns_mv", "0.908565", "1.29436"
   "t90_ns", "9.11", "9.119"
   "sequence_cpu_s", "418.457", "421.236"
   "wall_s", "440.358", "440.095"

Extracted core
--------------

Run at commit 4f0f763 with uncommitted changes.

Each row's figure at each crossing, and signoff's verdict over the crossings where it ran:

.. csv-table::
   :header: "row", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high", "verdict"

   "frequency", "2.4437 GHz", "2.44927 GHz", "2.43608 GHz", "2.4406 GHz", "2.4406 GHz", "met on the schematic"
   "margin", "1.87572", "1.7734", "2.33121", "2.13834", "1.83084", "met on the schematic"
   "amplitude", "0.827507 V", "0.821032 V", "0.739229 V", "0.77937 V", "0.826425 V", "met on the schematic"
   "mismatch_margin", "1.87572", "1.7734", "2.33121", "2.13834", "1.83084", "met on the schematic"
   "detector_trip", "-0.017483 mV", "0.00491038 mV", "0.0140131 mV", "0.0138258 mV", "-0.0205514 mV", "met on the schematic"
   "detector_ripple", "0.182279 mV", "0.319327 mV", "0.494715 mV", "0.460416 mV", "0.196725 mV", "met on the schematic"
   "fine_overlap", "1.89887", "2.95261", "3.14528", "2.38208", "2.73934", "met on the schematic"
   "amplitude_vtune", "0.864907 V", "0.856218 V", "0.772209 V", "0.799953 V", "0.894452 V", "met on the schematic"
   "margin_vtune", "1.9418", "1.83105", "2.41763", "2.18368", "1.9446", "met on the schematic"
   "tail_headroom", "7.0", "5.0", "10.0", "8.0", "7.0", "met on the schematic"
   "function_tt", "0.832272 V", "0.823047 V", "not run", "not run", "not run", "met on the schematic"
   "function", "0.832272 V", "0.823047 V", "not run", "not run", "not run", "met on the schematic"
   "startup_time", "9.73 ns", "9.07 ns", "not run", "not run", "not run", "met on the schematic"
   "supply_current", "2.59459 mA", "2.74844 mA", "not run", "not run", "not run", "met on the schematic"
   "production_frequency", "2.44439 GHz", "2.45158 GHz", "not run", "not run", "not run", "met on the schematic"


Figures of tuning:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "noise_a_rthz", "8.17461e-12", "8.14259e-12", "6.58194e-12", "6.55159e-12", "8.25436e-12"
   "start_mv", "1.137345", "1.325925", "1.327847", "1.360291", "1.110257"
   "swing_1ns_mv", "2.366189", "3.232548", "8.221087", "6.232857", "1.758729"
   "f_code0_ghz", "2.50534", "2.71121", "2.72037", "2.75955", "2.47083"
   "vpp_code0", "0.916663", "1.06227", "1.1116", "1.179", "0.861548"
   "runs_code0", "1", "1", "1", "1", "1"
   "f_code1_ghz", "2.47393", "2.68129", "2.69027", "2.72803", "2.4406"
   "vpp_code1", "0.869383", "1.02033", "1.08373", "1.13576", "0.824952"
   "runs_code1", "1", "1", "1", "1", "1"
   "f_code2_ghz", "2.4437", "2.65248", "2.6611", "2.69778", "2.41147"
   "vpp_code2", "0.827555", "0.981711", "1.05359", "1.09744", "0.789302"
   "runs_code2", "1", "1", "1", "1", "1"
   "f_code3_ghz", "2.41528", "2.62557", "2.63404", "2.66926", "2.38424"
   "vpp_code3", "0.788235", "0.946662", "1.02975", "1.06006", "0.758661"
   "runs_code3", "1", "1", "1", "1", "1"
   "f_code4_ghz", "2.38373", "2.59511", "2.60332", "2.63668", "2.35433"
   "vpp_code4", "0.750043", "0.910217", "0.998999", "1.02345", "0.724697"
   "runs_code4", "1", "1", "1", "1", "1"
   "f_code5_ghz", "2.35743", "2.56951", "2.57742", "2.61018", "2.32861"
   "vpp_code5", "0.71646", "0.876727", "0.973921", "0.990664", "0.695074"
   "runs_code5", "1", "1", "1", "1", "1"
   "f_code6_ghz", "2.33182", "2.54472", "2.55232", "2.58428", "2.3037"
   "vpp_code6", "0.685816", "0.848493", "0.950541", "0.961498", "0.667998"
   "runs_code6", "1", "1", "1", "1", "1"
   "f_code7_ghz", "2.3076", "2.5215", "2.52886", "2.55977", "2.28035"
   "vpp_code7", "0.657344", "0.82268", "0.932187", "0.934514", "0.644599"
   "runs_code7", "1", "1", "1", "1", "1"
   "f_code8_ghz", "2.27648", "2.49178", "2.49928", "2.52729", "2.25215"
   "vpp_code8", "0.622787", "0.791877", "0.905166", "0.904372", "0.615208"
   "runs_code8", "1", "1", "1", "1", "1"
   "f_code9_ghz", "2.25566", "2.47091", "2.47776", "2.50611", "2.23085"
   "vpp_code9", "0.602128", "0.768419", "0.884656", "0.881624", "0.592058"
   "runs_code9", "1", "1", "1", "1", "1"
   "f_code10_ghz", "2.23396", "2.44927", "2.45592", "2.48416", "2.20929"
   "vpp_code10", "0.578072", "0.745201", "0.864537", "0.860006", "0.568626"
   "runs_code10", "1", "1", "1", "1", "1"
   "f_code11_ghz", "2.21361", "2.42963", "2.43608", "2.46366", "2.1895"
   "vpp_code11", "0.555912", "0.725168", "0.850607", "0.839468", "0.549368"
   "runs_code11", "1", "1", "1", "1", "1"
   "f_code12_ghz", "2.19128", "2.40796", "2.41409", "2.4406", "2.16812"
   "vpp_code12", "0.533486", "0.704874", "0.832104", "0.819207", "0.528143"
   "runs_code12", "1", "1", "1", "1", "1"
   "f_code13_ghz", "2.17198", "2.38883", "2.39484", "2.42107", "2.14908"
   "vpp_code13", "0.512416", "0.684938", "0.816499", "0.800792", "0.507799"
   "runs_code13", "1", "1", "1", "1", "1"
   "f_code14_ghz", "2.15255", "2.36964", "2.37541", "2.40122", "2.13002"
   "vpp_code14", "0.491706", "0.66645", "0.800841", "0.783109", "0.487806"
   "runs_code14", "0", "1", "1", "1", "0"
   "f_code15_ghz", "2.13447", "2.35214", "2.3578", "2.38294", "2.11251"
   "vpp_code15", "0.472602", "0.650292", "0.789289", "0.767236", "0.47052"
   "runs_code15", "0", "1", "1", "1", "0"
   "oscillating_codes", "14", "16", "16", "16", "14"
   "bank_best", "2", "10", "11", "12", "1"
   "f_best_ghz", "2.4437", "2.44927", "2.43608", "2.4406", "2.4406"
   "f_low_code0_ghz", "2.46882", "2.67163", "2.67991", "2.71662", "2.43489"
   "f_low_code1_ghz", "2.4387", "2.64299", "2.65111", "2.68651", "2.40593"
   "f_low_code2_ghz", "2.40975", "2.61537", "2.62323", "2.65767", "2.37795"
   "f_low_code3_ghz", "2.38257", "2.58953", "2.5972", "2.63037", "2.35181"
   "f_low_code4_ghz", "2.35219", "2.56026", "2.56769", "2.59919", "2.32304"
   "f_low_code5_ghz", "2.32696", "2.53563", "2.54281", "2.57377", "2.29832"
   "f_low_code6_ghz", "2.30234", "2.51181", "2.51873", "2.54894", "2.27433"
   "f_low_code7_ghz", "2.27897", "2.48933", "2.49613", "2.52541", "2.25182"
   "f_low_code8_ghz", "2.24901", "2.46066", "2.46758", "2.49439", "2.2246"
   "f_low_code9_ghz", "2.22893", "2.44054", "2.44684", "2.4739", "2.20408"
   "f_low_code10_ghz", "2.20794", "2.4197", "2.42574", "2.45272", "2.18322"
   "f_low_code11_ghz", "2.18835", "2.40073", "2.40662", "2.43297", "2.1641"
   "f_low_code12_ghz", "2.1668", "2.37976", "2.38541", "2.41086", "2.14344"
   "f_low_code13_ghz", "2.14811", "2.3613", "2.36678", "2.39194", "2.12501"
   "f_low_code14_ghz", "2.12927", "2.34272", "2.348", "2.37279", "2.10655"
   "f_low_code15_ghz", "2.11175", "2.32577", "2.33095", "2.35516", "2.08958"
   "f_high_code0_ghz", "2.53559", "2.7624", "2.77875", "2.79537", "2.52084"
   "f_high_code1_ghz", "2.50294", "2.73086", "2.74672", "2.76274", "2.48874"
   "f_high_code2_ghz", "2.47179", "2.70048", "2.71577", "2.73146", "2.45785"
   "f_high_code3_ghz", "2.44248", "2.67212", "2.68702", "2.70197", "2.42901"
   "f_high_code4_ghz", "2.40981", "2.64009", "2.65439", "2.6682", "2.39733"
   "f_high_code5_ghz", "2.38277", "2.61312", "2.62698", "2.64075", "2.3702"
   "f_high_code6_ghz", "2.35632", "2.58709", "2.60041", "2.61407", "2.34392"
   "f_high_code7_ghz", "2.33136", "2.56269", "2.57563", "2.58876", "2.31932"
   "f_high_code8_ghz", "2.2993", "2.53142", "2.54427", "2.55526", "2.28961"
   "f_high_code9_ghz", "2.27788", "2.50969", "2.52178", "2.53335", "2.26729"
   "f_high_code10_ghz", "2.25555", "2.48697", "2.49844", "2.51048", "2.24464"
   "f_high_code11_ghz", "2.23466", "2.46646", "2.4777", "2.48957", "2.22388"
   "f_high_code12_ghz", "2.21173", "2.44376", "2.45459", "2.46579", "2.2015"
   "f_high_code13_ghz", "2.19188", "2.42383", "2.43436", "2.44562", "2.18152"
   "f_high_code14_ghz", "2.17188", "2.40376", "2.41391", "2.42512", "2.16162"
   "f_high_code15_ghz", "2.15336", "2.38552", "2.39541", "2.40633", "2.1433"
   "fine_range_code9_mhz", "none", "69.1514", "74.9395", "none", "none"
   "overlap_code9", "none", "3.19619", "3.43039", "none", "none"
   "trim_position_code9", "none", "0.439077", "0.412596", "none", "none"
   "fine_range_code10_mhz", "none", "67.2781", "72.6965", "none", "none"
   "overlap_code10", "none", "3.10961", "3.32771", "none", "none"
   "trim_position_code10", "none", "0.439566", "0.415073", "none", "none"
   "fine_range_code11_mhz", "none", "65.7264", "71.0777", "56.6033", "none"
   "overlap_code11", "none", "3.03223", "3.23159", "2.4547", "none"
   "trim_position_code11", "none", "0.439732", "0.41448", "0.542184", "none"
   "fine_range_code12_mhz", "none", "64.0004", "69.1793", "54.9287", "none"
   "overlap_code12", "none", "2.95261", "3.14528", "2.38208", "none"
   "trim_position_code12", "none", "0.440519", "0.414543", "0.54149", "none"
   "overlap_bands", "3", "4", "4", "4", "3"
   "fine_overlap", "1.89887", "2.95261", "3.14528", "2.38208", "2.73934"
   "trim_position_low", "0.546061", "0.439077", "0.412596", "0.54149", "0.418164"
   "trim_position_high", "0.548438", "0.440519", "0.415073", "0.543245", "0.41951"
   "vtune_excursion_low_pct", "-5.3772", "-3.36719", "-2.99986", "-2.98745", "-5.46809"
   "vtune_excursion_high_pct", "4.71943", "4.57173", "4.61389", "2.60532", "8.5508"
   "fine_range_code1_mhz", "64.2437", "none", "none", "none", "82.8103"
   "overlap_code1", "2.04522", "none", "none", "none", "2.73934"
   "trim_position_code1", "0.548438", "none", "none", "none", "0.418712"
   "fine_range_code2_mhz", "62.036", "none", "none", "none", "79.8963"
   "overlap_code2", "2.05229", "none", "none", "none", "2.74248"
   "trim_position_code2", "0.547239", "none", "none", "none", "0.41951"
   "fine_range_code3_mhz", "59.9105", "none", "none", "none", "none"
   "overlap_code3", "1.89887", "none", "none", "none", "none"
   "trim_position_code3", "0.546061", "none", "none", "none", "none"
   "fine_range_code13_mhz", "none", "none", "none", "53.6717", "none"
   "overlap_code13", "none", "none", "none", "2.70343", "none"
   "trim_position_code13", "none", "none", "none", "0.542727", "none"
   "fine_range_code14_mhz", "none", "none", "none", "52.3354", "none"
   "overlap_code14", "none", "none", "none", "2.63612", "none"
   "trim_position_code14", "none", "none", "none", "0.543245", "none"
   "fine_range_code0_mhz", "none", "none", "none", "none", "85.9562"
   "overlap_code0", "none", "none", "none", "none", "2.84341"
   "trim_position_code0", "none", "none", "none", "none", "0.418164"

Figures of trim:

.. csv-table::
   :header: "figure", "slow_hot", "fast_hot_low", "fast_cold_high", "slow_passives_low", "fast_passives_high"

   "threshold_vpp", "0.855222", "0.838062", "0.766902", "0.783292", "0.838994"
   "balance_gain", "0.133005", "0.13439", "0.128168", "0.131725", "0.142918"
   "bank_code", "2", "10", "11", "12", "1"
   "tail_code", "24", "26", "21", "23", "24"
   "vpp_diff", "0.827507", "0.821032", "0.739229", "0.77937", "0.826425"
   "band_f_ghz", "2.44321", "2.44895", "2.43564", "2.44021", "2.44009"
   "start_mv", "1.04716", "1.04995", "1.04303", "1.04404", "1.04532"
   "swing_1ns_mv", "0.826587", "0.86458", "1.5653", "0.865443", "1.17655"
   "m", "1.87572", "1.7734", "2.33121", "2.13834", "1.83084"
   "g0_ma_v", "6.64343", "6.5516", "8.29049", "7.88441", "6.45154"
   "q", "9.18223", "8.7436", "9.18521", "8.83642", "9.22557"
   "rpd", "282.343", "270.682", "281.191", "271.211", "283.783"
   "rl", "1.67437", "1.77031", "1.66645", "1.7367", "1.66713"
   "vpp_vtune", "0.864907", "0.856218", "0.772209", "0.799953", "0.894452"
   "m_vtune", "1.9418", "1.83105", "2.41763", "2.18368", "1.9446"
   "m_low", "1.80333", "1.73027", "2.2718", "2.08753", "1.75499"
   "q_low", "8.9406", "8.63251", "9.05741", "8.72719", "8.96227"
   "rpd_low", "271.445", "264.099", "274.025", "264.767", "272.027"
   "m_mid", "1.87572", "1.7734", "2.33121", "2.13834", "1.83084"
   "q_mid", "9.18223", "8.7436", "9.18521", "8.83642", "9.22557"
   "rpd_mid", "282.343", "270.682", "281.191", "271.211", "283.783"
   "m_high", "1.9418", "1.83105", "2.41763", "2.18368", "1.9446"
   "q_high", "9.40636", "8.89797", "9.37769", "8.93652", "9.62945"
   "rpd_high", "292.289", "279.481", "291.615", "276.962", "301.416"
   "vpp_low", "0.784784", "0.79509", "0.717356", "0.757012", "0.782976"
   "settled_low", "0.99857", "0.99941", "0.999858", "0.99984", "0.998653"
   "f_low_ghz", "2.40919", "2.4206", "2.40391", "2.40962", "2.40541"
   "vpp_mid", "0.827507", "0.821032", "0.739229", "0.77937", "0.826425"
   "settled_mid", "0.998969", "0.999367", "0.99991", "0.999408", "0.998982"
   "f_mid_ghz", "2.44314", "2.45024", "2.43357", "2.43946", "2.44013"
   "vpp_high", "0.864907", "0.856218", "0.772209", "0.799953", "0.894452"
   "settled_high", "0.99878", "0.999363", "0.999899", "0.999886", "0.998939"
   "f_high_ghz", "2.47117", "2.48787", "2.47485", "2.46449", "2.48821"
   "tail_headroom", "7", "5", "10", "8", "7"
   "band_cpu_s", "9.997", "10.762", "15.557", "8.774", "9.686"
   "search_cpu_s", "65.742", "58.129", "65.502", "66.266", "61.612"
   "iv_ac_cpu_s", "1.465", "1.82", "99.026", "1.434", "1.376"
   "ends_cpu_s", "13.593", "15.132", "13.335", "12.386", "12.217"
   "wall_s", "91.04", "86.02", "193.584", "89.028", "85.072"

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

   "bank_code", "2", "10"
   "tail_code", "24", "26"
   "band_f_ghz", "2.44321", "2.44895"
   "vpp_diff", "0.832272", "0.823047"
   "f_ghz", "2.44439", "2.45158"
   "idd_ma", "2.59459", "2.74844"
   "tail_ma", "2.31997", "2.48276"
   "tail_ns", "0.547", "0.399"
   "enable_low_ns", "60", "60"
   "start_mv", "0.76158", "0.757842"
   "swing_1ns_mv", "0.789443", "1.24555"
   "t90_ns", "9.73", "9.07"
   "sequence_cpu_s", "420.884", "417.595"
   "wall_s", "440.228", "438.631"

