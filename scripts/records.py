"""Shared pieces of the record scripts (runs outside CI, recorded in doc/)."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def commit():
    """The commit the runs used, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with local changes" if dirty else "")


def project_blocks(bench=None):
    """[library], [spice] and the [[cell]] blocks of signoff/pufcyc.toml, and the [[bench]]
    named bench if one is given, each ending in a newline."""
    base = open(os.path.join(ROOT, "signoff", "pufcyc.toml")).read()
    keep = []
    for block in re.split(r"(?m)^(?=\[\[|\[)", base):
        head = block.split("\n", 1)[0]
        if head in ("[library]", "[spice]", "[[cell]]") or \
                (bench and head == "[[bench]]" and 'name = "%s"' % bench in block):
            keep.append(block.rstrip() + "\n")
    return keep


def toml_list(items):
    return "[" + ", ".join('"%s"' % i for i in items) + "]"
