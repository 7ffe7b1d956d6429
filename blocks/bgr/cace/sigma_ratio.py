#-----------------------------------------------------------------------------
# sigma_ratio.py  Sigma over mean of the collated mismatch samples
#-----------------------------------------------------------------------------

import statistics


def postprocess(results, conditions):
    """CACE calls this once a condition set, with every sample of each figure."""
    ratios = {}
    for name, values in results.items():
        # Two samples at least. A lone sample has no spread, and CACE must not read it as zero.
        if len(values) < 2:
            raise ValueError(f"{name}: {len(values)} sample(s), sigma needs two or more")
        ratios[f"{name}_sigma_ratio"] = [statistics.stdev(values) / statistics.mean(values)]
    return ratios
