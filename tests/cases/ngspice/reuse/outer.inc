* divider, read through a nested include
.include inner.inc
