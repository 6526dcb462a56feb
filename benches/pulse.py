#!/usr/bin/env python3
# ==============================================================================
# pulse.py    charge per pulse after trim at 5 V and 27 C
# ==============================================================================

import runs


def main():
    code, untrimmed = runs.corner_code()
    positive = runs.pulse_charge("charge_pos", code, 1.2, runs.here())
    negative = runs.pulse_charge("charge_neg", code, -1.2, runs.here())
    print(f"trim_code = {code}")
    print(f"charge_untrimmed_nc = {untrimmed:.5f}")
    print(f"charge_pos_nc = {positive:.5f}")
    print(f"charge_neg_nc = {negative:.5f}")


if __name__ == "__main__":
    main()
