# Slack printed as zero

The first report script printed setup and hold slack of 0.000 ns at both libraries, although report_checks showed 1.5 ns and 0.2 ns.

Cause: sta::worst_slack_cmd returns the slack in seconds, and the script formatted it with four decimals as if it were in nanoseconds.

Fix: the script converts the value with sta::format_time, which gives the SDC's time unit. The worst slack with and without the 5 % derate was compared on the routed design (1.49 and 1.56 ns setup at the slow library) to make sure the derate is applied.
