Logic flow rerun skipped a failed stage
=======================================

The first version of the flow's final report hook called ``sta::find_corner``, which this OpenROAD
no longer has (its timer now speaks of scenes), and the report stage stopped. Run again after the
hook was mended, make reported success at once and wrote no slack report: the failed stage had left
its log, 6_report.log, which is the target that make checks, so the stage counted as done.

The hook now writes each corner's paths with ``report_checks -scenes``, and flow/logic_flow.py
removes its work folder before each run, so every stage runs afresh. A missing slack report fails
the bench in any case.
