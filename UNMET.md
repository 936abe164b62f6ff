# Figures not yet met

The one list of figures Arlune does not meet yet. CI prints it; no release is cut while it
holds a row. Nothing else may be skipped.

| figure | target | measured | where |
|---|---|---|---|
