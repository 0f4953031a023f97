#!/usr/bin/env python3
import re
import sys

LIMIT = 1e-3

try:
    text = open(sys.argv[1]).read()
except (IndexError, OSError) as error:
    sys.exit(f"model gate: no log of the model's rates ({error})")

found = re.findall(r"^miss_rate = (\S+)$", text, re.MULTILINE)
if len(found) != 1:
    sys.exit("model gate: the log holds no single miss_rate line")
try:
    miss = float(found[0])
except ValueError:
    sys.exit(f"model gate: unreadable miss_rate {found[0]}")

print(f"miss_rate = {miss:.4g} at tt, from the model")
if not miss <= LIMIT:
    sys.exit(f"miss rate over the limit of {LIMIT:g}")
