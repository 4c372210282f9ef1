// ============================================================================
// kit.rs -- process kit lookup under PDK_ROOT
// ============================================================================

use std::path::{Path, PathBuf};

pub const SUPPORTED: &[&str] = &["sky130A"];

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }
}

// The kit must be one the generator draws for and must be installed, because
// every layer number and rule in src/layout is taken from it.
pub fn open(name: &str, pdk_root: Option<&Path>) -> Result<Kit, String> {
    if !SUPPORTED.contains(&name) {
        return Err(format!(
            "kit '{}' is not supported: cirquil draws for {} only",
            name,
            SUPPORTED.join(", ")
        ));
    }
    let pdk_root = match pdk_root {
        Some(path) => path.to_path_buf(),
        None => match std::env::var_os("PDK_ROOT") {
            Some(value) => PathBuf::from(value),
            None => return Err("PDK_ROOT is not set: cirquil needs the kit's models and technology files".to_string()),
        },
    };
    let root = pdk_root.join(name);
    let kit = Kit { name: name.to_string(), root };
    if !kit.models().is_file() {
        return Err(format!("kit '{}' is not installed: {} is missing", name, kit.models().display()));
    }
    Ok(kit)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_fails_with_its_name() {
        let error = open("nokit", Some(Path::new("/nonexistent"))).unwrap_err();
        assert!(error.contains("kit 'nokit' is not supported"), "{}", error);
        assert!(error.contains("sky130A"), "{}", error);
    }

    #[test]
    fn missing_installation_fails() {
        let error = open("sky130A", Some(Path::new("/nonexistent"))).unwrap_err();
        assert!(error.contains("is not installed"), "{}", error);
    }
}
