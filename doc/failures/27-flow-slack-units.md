# Flow slack read in seconds

## What happened

The first flow/sta.tcl printed the worst slack from `sta::worst_slack_cmd max`, which returns seconds. Formatted as nanoseconds to four places, both corners read `setup_slack 0.0000` and `hold_slack 0.0000` on the routed jarnic_ctrl (`python3 flow/run_flow.py`). The rows for the flow's slack ask for at least 0 ns, so those figures would have passed whatever the real slack was.

## Fix

The script now takes `worst_slack -max` and `worst_slack -min`, which are in the library's time unit (ns). It also asks for a max and a min path to every output before it reads the slack, because an output left without a constraint would report no path and could hide a miss. With the 5 % derate the routed block then reads 3.351 ns of setup slack at ss_100C_1v60 and 4.483 ns of hold slack at ff_n40C_1v95, which agree with the `report_checks` paths printed beside them in flow/sta_slow.log and sta_fast.log.
