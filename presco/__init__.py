"""PRESCO: 1 MHz untrimmed OTA-C Van der Pol frequency reference (IHP SG13G2, sg13_hv).

Python side of the project: bench figures (`presco.measure`, on `presco.wave`) and the ACM
design equations (`presco.acm`).
"""
