# GAPS: targets not met

| what | target | measured |
| --- | --- | --- |
| — | all targets met | — |
