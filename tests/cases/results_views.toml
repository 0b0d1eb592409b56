[library]
cells = ["stage1", "zcd"]

[[cell]]
name = "zcd"
layout = "build/layout/zcd.gds"

[[cell]]
name = "stage1"
layout = "build/layout/stage1.gds"

[[bench]]
name = "top"
deck = "tests/cases/views_top.sp"

[[bench]]
name = "leaf"
deck = "tests/cases/views_leaf.sp"

[[bench]]
name = "model"
command = "python3 -m zcd.model_bench"
cell = ["stage1", "zcd"]

[[bench]]
name = "flow"
command = "python3 flow/run.py"
no_corners = "no corner"
