#!/usr/bin/env python3
# ============================================================================
# pattern.py  prints the function bench's words as a table
# ============================================================================
import re
import sys

rows = []
bits_ok = None
for line in sys.stdin:
    if match := re.match(r"write cycle \d+ address (\d+) word (\d+)", line):
        rows.append(("write", int(match[1]), int(match[2]), None))
    elif match := re.match(r"read cycle \d+ address (\d+) expect (\d+) word (\S+)", line):
        rows.append(("read", int(match[1]), int(match[2]), round(float(match[3]))))
    elif match := re.match(r"bits_ok\s*=\s*(\S+)", line):
        bits_ok = round(float(match[1]))
if not rows or bits_ok is None:
    sys.exit("pattern: the function run printed no pattern")
print(f"{'cycle':>5}  {'op':<5}  {'address':>7}  {'word in':>7}  {'word out':>8}")
for number, (kind, address, word, read) in enumerate(rows):
    out = "" if read is None else f"{read:04X}" + ("" if read == word else "  wrong")
    print(f"{number:>5}  {kind:<5}  {address:>7}  {word:04X}{'':>3}  {out:>8}")
print(f"bits_ok = {bits_ok} of 128")
sys.exit(0 if bits_ok == 128 else 1)
