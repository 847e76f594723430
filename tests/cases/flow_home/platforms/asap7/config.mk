export TECH_LEF = $(PLATFORM_DIR)/lef/asap7_tech.lef
