#!/usr/bin/env python3
import json
import sys

print(f"{'variant':24} {'width um':>9} {'height um':>9} {'area um2':>9}")
for path in sys.argv[1:]:
    with open(path) as handle:
        plan = json.load(handle)
    area = plan["width"] * plan["height"]
    print(f"{plan['cell']:24} {plan['width']:9.2f} {plan['height']:9.2f} {area:9.1f}")
