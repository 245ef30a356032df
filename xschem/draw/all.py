#!/usr/bin/env python3
"""Leaf schematic build"""
import bias
import dac_unit
import latch
import preamp
import tia
import trim_dac

# write every leaf cell
for cell in (bias, tia, preamp, latch, dac_unit, trim_dac):
    path = cell.draw().write()
    print(f'wrote {path.relative_to(path.parents[1])}')
