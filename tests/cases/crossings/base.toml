include = "limits.toml"
