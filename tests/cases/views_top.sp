* views_top: a deck whose device under test is the macro
.include views_body.inc
.end
