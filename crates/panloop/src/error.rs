use std::fmt;

#[derive(Debug)]
pub enum PanloopError {
    Kit { path: String, message: String },
    Block { cell: String, message: String },
    Io { path: String, message: String },
    Model { path: String, message: String },
    Analysis(String),
    Wiring(String),
}

pub type PanloopResult<T> = Result<T, PanloopError>;

impl PanloopError {
    pub fn block(cell: &str, message: impl Into<String>) -> Self {
        PanloopError::Block { cell: cell.to_string(), message: message.into() }
    }
    pub fn kit(path: &str, message: impl Into<String>) -> Self {
        PanloopError::Kit { path: path.to_string(), message: message.into() }
    }
    pub fn io(path: &str, message: impl fmt::Display) -> Self {
        PanloopError::Io { path: path.to_string(), message: message.to_string() }
    }
    pub fn model(path: &str, message: impl Into<String>) -> Self {
        PanloopError::Model { path: path.to_string(), message: message.into() }
    }
    pub fn analysis(message: impl Into<String>) -> Self {
        PanloopError::Analysis(message.into())
    }
    pub fn wiring(message: impl Into<String>) -> Self {
        PanloopError::Wiring(message.into())
    }
}

impl fmt::Display for PanloopError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PanloopError::Kit { path, message } => write!(f, "kit GDS {path}: {message}"),
            PanloopError::Block { cell, message } => write!(f, "cell {cell}: {message}"),
            PanloopError::Io { path, message } => write!(f, "{path}: {message}"),
            PanloopError::Model { path, message } => write!(f, "kit model {path}: {message}"),
            PanloopError::Analysis(message) => write!(f, "hand analysis: {message}"),
            PanloopError::Wiring(message) => write!(f, "wiring: {message}"),
        }
    }
}

impl std::error::Error for PanloopError {}
