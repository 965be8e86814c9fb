[library]
cells = ["elbow8__inv_4", "elbow8__tap"]
