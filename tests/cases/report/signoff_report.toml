# A signoff report.json in small (verdict, checks and their items, made-up), as build/signoff/sg13g2_pads/report.json holds it; tests/test_report.py writes it as JSON.
version = "1.6c"
name = "sg13g2_pads"
verdict = "OPEN"
[checks.logic]
status = "pass"
items = [{ name = "sg13g2_IOPadOut4mA/ref/liberty/pad", status = "pass", text = "3 steps agree" }]
[checks.liberty]
status = "open"
items = [{ name = "ref/opensta", status = "pass", text = "0 complaints" }, { name = "sg13g2_IOPadIn/ref/present", status = "fail", text = "not in the lib" }, { name = "eol/opensta", status = "pass", text = "0 complaints" }]
[checks.arcs]
status = "pass"
items = [{ name = "sg13g2_IOPadOut4mA/eol/c2p->pad", status = "pass", text = "within bound" }, { name = "sg13g2_IOPadIn/eol/pad->p2c", status = "pass", text = "within bound" }]
[checks.reference]
status = "n/a"
items = []
