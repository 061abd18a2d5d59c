# a search.toml that is not TOML
estimator = "estimate.py"
[[variable]
key = "bias.ibias_na"
