# Corners merged in the stock final report

With `CORNERS = slow fast`, the stock final report (`6_finish.rpt` and `6_report.json`) gives each figure as the worst over both corners. It names the corner of each path it prints, but it has no worst slack of either corner alone and no worst hold slack line. `flow/corners.tcl` runs after the final report in the same session, with the extracted parasitics, and writes `report_checks -format slack_only` for setup and hold at each corner into `6_finish_corners.rpt`. The bench takes the worst of those and fails when it differs from the stock worst slack in `6_report.json` by more than 2 ps.
