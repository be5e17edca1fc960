# Block floorplans
