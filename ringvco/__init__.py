"""ringvco: hand analysis, bench runners, measurements and spec checking for the
ADRO multiphase ring-VCO tile on IHP SG13G2."""
