# FDCCII layout and its picture

PYTHON_EXE ?= python3
FDCCII_GDS = build/gds/fdccii.gds
FDCCII_PNG = doc/fdccii_layout.png

.PHONY: fdccii-layout

fdccii-layout: $(FDCCII_GDS) $(FDCCII_PNG)

$(FDCCII_GDS): layout/fdccii.py design/fdccii.sp
	$(PYTHON_EXE) layout/fdccii.py

$(FDCCII_PNG): layout/picture.py $(FDCCII_GDS)
	$(PYTHON_EXE) layout/picture.py $(FDCCII_GDS) $(FDCCII_PNG)
